* Converter bench fixture with the macro's two halves on their own supply ammeters

.include $ROOT/benches/fixture.spice

* The halves are connected as in basq, each fed through its own ammeter so that the analog
* part and the controller can be read apart.
VMA vdd vdd_analog 0
VML vdd vdd_logic 0
XANA vin vrefp vrefn c_th1 c_mid c_th2
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 src0 src1 src2 src3 src4 src5 src6 src7
+ sh0 sh1 sh2 sh3 midsel0 midsel1 refsw az pda sample strobe vdd_analog 0 basq_analog
XLOGIC clk rst_n pd c_th1 c_mid c_th2 d7 d6 d5 d4 d3 d2 d1 d0 dvalid ready
+ sample az refsw strobe wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 src0 src1 src2 src3 src4 src5 src6 src7
+ sh0 sh1 sh2 sh3 midsel0 midsel1 pda vdd_logic 0 basq_logic
CWS sample 0 10f
CWST strobe 0 15f
CWAZ az 0 30f

* loads on the outputs
CD7 d7 0 10f
CD6 d6 0 10f
CD5 d5 0 10f
CD4 d4 0 10f
CD3 d3 0 10f
CD2 d2 0 10f
CD1 d1 0 10f
CD0 d0 0 10f
CDV dvalid 0 10f
CRD ready 0 10f
