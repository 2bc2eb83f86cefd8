* wwb_top: well bias generator

.subckt wwb_top VDD VSS CLK EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VWELL READY

* control logic: release, applied code, BOOST request and READY
* DEEPEN, the logic's BOOST request on a deeper step, is not yet wired into the clock gate: a
* nand3 in the BOOST latch moved the limit cycle and the first stops of marginal benches
* (doc/failures.rst), so it ends at its wire load here.
XCTRL CLK EN REF_OK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PUMP_REQ BOOST CODE4 CODE3 CODE2 CODE1 CODE0
+ DEEPEN READY VDD VSS wwb_ctrl

* reference at the applied code
XREF VDD VSS CODE4 CODE3 CODE2 CODE1 CODE0 VREF IBN REF_OK wwb_ref

* sense divider and comparator
XSENSE VREF VTAP VWELL BOOST REF_OK VDD VSS wwb_sense
XCOMP VTAP IBN PUMP_REQ VDD VSS wwb_comp

* clock gate, phases and pump
XGATE CLK EN REF_OK PUMP_REQ STEP BOOST RUN VDD VSS wwb_clkgate
XNONOV STEP BOOST PH1W PH2W PH1S PH2S VDD VSS wwb_nonov
XPUMP PH1W PH2W PH1S PH2S VWELL VSS wwb_pump

* well clamp
XCLAMP RUN REF_OK VWELL VDD VSS wwb_clamp

* estimated wire loads
* 0.1 fF/um of metal 1 or 2 over the planned routing lengths
CWVREF VREF VSS 4f
CWVTAP VTAP VSS 2f
CWIBN IBN VSS 5f
CWREQ PUMP_REQ VSS 5f
CWOK REF_OK VSS 8f
CWRUN RUN VSS 8f
CWSTEP STEP VSS 3f
CWBST BOOST VSS 8f
CWP1W PH1W VSS 10f
CWP2W PH2W VSS 10f
CWP1S PH1S VSS 10f
CWP2S PH2S VSS 10f
CWWELL VWELL VSS 20f
CWC4 CODE4 VSS 5f
CWC3 CODE3 VSS 5f
CWC2 CODE2 VSS 5f
CWC1 CODE1 VSS 5f
CWC0 CODE0 VSS 5f
CWDEEP DEEPEN VSS 5f
CWRDY READY VSS 5f
.ends wwb_top
