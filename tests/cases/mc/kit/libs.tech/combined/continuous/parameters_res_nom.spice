* no process statements
.param sw_rdn = {120.0+corner_factor*0.0}
