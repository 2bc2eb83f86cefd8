* wwb_ref
