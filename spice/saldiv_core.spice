* master tracks on CLK high and gives I, the slave copies it half an input period later as Q
.subckt saldiv_core VDD VSS CKTM CKLM CKTS CKLS IP IN QP QN
xmaster VDD VSS QN QP IP IN CKTM CKLM saldiv_latch
xslave VDD VSS IP IN QP QN CKTS CKLS saldiv_latch
.ends saldiv_core
