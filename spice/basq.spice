* basq: the converter macro, analog top and controller

.subckt basq VIN VREFP VREFN CLK RST_N PD DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ DVALID READY VDD VSS

XANA VIN VREFP VREFN c_th1 c_mid c_th2
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 src0 src1 src2 src3 src4 src5 src6 src7
+ sh0 sh1 sh2 sh3 midsel0 midsel1 refsw az pda sample strobe VDD VSS basq_analog

XLOGIC CLK RST_N PD c_th1 c_mid c_th2
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID READY
+ sample az refsw strobe wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 src0 src1 src2 src3 src4 src5 src6 src7
+ sh0 sh1 sh2 sh3 midsel0 midsel1 pda VDD VSS basq_logic

* wire load estimate on the control lines
CWS sample VSS 10f
CWST strobe VSS 15f
CWAZ az VSS 30f
.ends basq
