* wwb_ctrl_held: the control logic as it stands in regulation, for the long regulated benches
*
* Released, loaded and idle, the logic drives CODE with the code it loaded from TRIM, holds
* DEEPEN low and READY high, and its gated clock is stopped; only its synchroniser's CLK load
* is missing here. The system, trim, trimtemp, model, mismatch and extremes benches use this
* stand-in, because the logic's 1852 kit devices at transistor level about triple a bench's run
* time; the supply, ripple and EN edge benches simulate the flow's gate netlist
* (cells/wwb_ctrl.sp). In these benches CODE is TRIM from the start, so power-on does not wait
* for the logic's release and load, and a code step reaches the reference at once, not one LSB
* at a time.

.subckt wwb_ctrl CLK EN REF_OK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PUMP_REQ BOOST CODE4 CODE3 CODE2 CODE1 CODE0 DEEPEN READY VDD VSS
VC4 CODE4 TRIM4 0
VC3 CODE3 TRIM3 0
VC2 CODE2 TRIM2 0
VC1 CODE1 TRIM1 0
VC0 CODE0 TRIM0 0
VDP DEEPEN VSS 0
VRD READY VDD 0
.ends wwb_ctrl
