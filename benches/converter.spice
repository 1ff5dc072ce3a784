* Converter bench fixture: the macro with its loads

.include $ROOT/benches/fixture.spice

* the macro and the loads on its outputs
XBASQ vin vrefp vrefn clk rst_n pd d7 d6 d5 d4 d3 d2 d1 d0 dvalid ready vdd 0 basq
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
