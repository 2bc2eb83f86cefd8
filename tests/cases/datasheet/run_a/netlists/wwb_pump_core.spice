* wwb_pump_core, extracted
