* wwb_ctrl_held: the control logic as it stands in regulation, for the long regulated benches
*
* Released, loaded and idle, the logic drives CODE with the code it loaded from TRIM, holds
* DEEPEN low and READY high, and its gated clock is stopped; only its synchroniser's CLK load
* is missing here. The system, ripple, trim, trimtemp, model, mismatch and extremes benches use
* this stand-in, because the logic's 1852 kit devices at transistor level about triple a bench's
* run time; the supply, EN edge and code_step benches simulate the flow's gate netlist.
* In these benches CODE is TRIM from the start, so power-on does not wait for the logic's
* release and load, and a code step reaches the reference at once, not one LSB at a time.
*
* Each output is a 1 kilohm resistor to the level it holds, the output resistance of a driver
* somewhat stiffer than the kit cells' output stages (a few kilohms). An ideal 0 V source from
* READY to VDD stalled the extremes bench at fs (time step too small on that source's branch),
* and a driver has an output resistance in any case (doc/failures.rst).

.subckt wwb_ctrl CLK EN REF_OK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PUMP_REQ BOOST CODE4 CODE3 CODE2 CODE1 CODE0 DEEPEN READY VDD VSS
RC4 CODE4 TRIM4 1k
RC3 CODE3 TRIM3 1k
RC2 CODE2 TRIM2 1k
RC1 CODE1 TRIM1 1k
RC0 CODE0 TRIM0 1k
RDP DEEPEN VSS 1k
RRD READY VDD 1k
.ends wwb_ctrl
