* The cells of bench ramp
* wwb_pump_core, extracted by Magic
.subckt wwb_pump_core A B
.ends
* wwb_ref
.subckt wwb_ref A B
.ends
