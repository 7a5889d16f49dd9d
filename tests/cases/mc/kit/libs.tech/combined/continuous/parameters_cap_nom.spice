* no process statements
.param sw_fox_cap = {1.0+corner_factor*0.0}
