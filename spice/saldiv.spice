* quadrature LO divider, the blocks and the wires between them
.subckt saldiv VDD VSS IREF EN VINP VINN LOIP LOIN LOQP LOQN
xbias VDD VSS IREF EN VB_TRK VB_LAT NB_BUF NB_C2C VCM saldiv_bias
xbuffer VDD VSS VINP VINN VCM NB_BUF VB_TRK VB_LAT CKTM CKLM CKTS CKLS saldiv_buffer
xcore VDD VSS CKTM CKLM CKTS CKLS IP IN QP QN saldiv_core
xc2ci VDD VSS EN NB_C2C IP IN LOIP LOIN saldiv_c2c
xc2cq VDD VSS EN NB_C2C QP QN LOQP LOQN saldiv_c2c

* WIRE LOADS
* estimated at 0.1 fF per um of route, 2 fF at least
cw_vb_trk VB_TRK VSS 8f      $ 80 um, bias to the four tail resistors
cw_vb_lat VB_LAT VSS 8f
cw_nb_buf NB_BUF VSS 4f
cw_nb_c2c NB_C2C VSS 10f     $ 100 um, to both converters
cw_vcm VCM VSS 4f
cw_cktm CKTM VSS 3f          $ 30 um, buffer to the core
cw_cklm CKLM VSS 3f
cw_ckts CKTS VSS 3f
cw_ckls CKLS VSS 3f
cw_ip IP VSS 4f              $ 40 um, core to the I converter
cw_in IN VSS 4f
cw_qp QP VSS 4f
cw_qn QN VSS 4f
cw_loip LOIP VSS 10f         $ 100 um, out to the mixer
cw_loin LOIN VSS 10f
cw_loqp LOQP VSS 10f
cw_loqn LOQN VSS 10f
.ends saldiv
