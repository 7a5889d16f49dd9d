# Chains for the timed-path check. Each stage's output net drives the next stage's pin, and
# carries the stated capacitance (pF) beside the pins on it; the last stage drives the port out,
# which carries the load. The other inputs of a stage are tied, each to a port of its own.
# transition is the input port's 20% to 80% time (ns).

[[chain]]
name = "sum_positive"
transition = 0.08
load = 0.010
stages = [
    {cell = "sky130_fd_sc_hd__buf_1", pin = "A", output = "X", net = 0.002},
    {cell = "sky130_fd_sc_hd__fa_1", pin = "A", output = "SUM", sense = "positive_unate", net = 0.003},
    {cell = "sky130_fd_sc_hd__nand2_1", pin = "A", output = "Y", net = 0.002},
    {cell = "sky130_fd_sc_hd__inv_8", pin = "A", output = "Y"},
]

[[chain]]
name = "sum_negative"
transition = 0.15
load = 0.005
stages = [
    {cell = "sky130_fd_sc_hd__inv_8", pin = "A", output = "Y", net = 0.002},
    {cell = "sky130_fd_sc_hd__fa_1", pin = "CIN", output = "SUM", sense = "negative_unate", net = 0.003},
    {cell = "sky130_fd_sc_hd__buf_1", pin = "A", output = "X", net = 0.002},
    {cell = "sky130_fd_sc_hd__nand2_1", pin = "B", output = "Y"},
]

[[chain]]
name = "select_positive"
transition = 0.05
load = 0.008
stages = [
    {cell = "sky130_fd_sc_hd__nand2_1", pin = "A", output = "Y", net = 0.002},
    {cell = "sky130_fd_sc_hd__mux2i_1", pin = "S", output = "Y", sense = "positive_unate", net = 0.003},
    {cell = "sky130_fd_sc_hd__inv_8", pin = "A", output = "Y", net = 0.002},
    {cell = "sky130_fd_sc_hd__buf_1", pin = "A", output = "X"},
]

[[chain]]
name = "select_negative"
transition = 0.2
load = 0.012
stages = [
    {cell = "sky130_fd_sc_hd__buf_1", pin = "A", output = "X", net = 0.002},
    {cell = "sky130_fd_sc_hd__mux2i_1", pin = "S", output = "Y", sense = "negative_unate", net = 0.002},
    {cell = "sky130_fd_sc_hd__nand2_1", pin = "B", output = "Y", net = 0.003},
    {cell = "sky130_fd_sc_hd__inv_8", pin = "A", output = "Y"},
]

[[chain]]
name = "carry"
transition = 0.1
load = 0.005
stages = [
    {cell = "sky130_fd_sc_hd__buf_1", pin = "A", output = "X", net = 0.002},
    {cell = "sky130_fd_sc_hd__fa_1", pin = "CIN", output = "COUT", net = 0.003},
    {cell = "sky130_fd_sc_hd__a221oi_1", pin = "A1", output = "Y", net = 0.002},
    {cell = "sky130_fd_sc_hd__inv_8", pin = "A", output = "Y", net = 0.002},
    {cell = "sky130_fd_sc_hd__nand2_1", pin = "A", output = "Y"},
]

[[chain]]
name = "nor_inverted_input"
transition = 0.06
load = 0.006
stages = [
    {cell = "sky130_fd_sc_hd__nand2_1", pin = "B", output = "Y", net = 0.002},
    {cell = "sky130_fd_sc_hd__nor4b_2", pin = "D_N", output = "Y", net = 0.003},
    {cell = "sky130_fd_sc_hd__inv_8", pin = "A", output = "Y", net = 0.002},
    {cell = "sky130_fd_sc_hd__buf_1", pin = "A", output = "X"},
]

[[chain]]
name = "three_state_end"
transition = 0.12
load = 0.015
stages = [
    {cell = "sky130_fd_sc_hd__inv_8", pin = "A", output = "Y", net = 0.002},
    {cell = "sky130_fd_sc_hd__a221oi_1", pin = "C1", output = "Y", net = 0.002},
    {cell = "sky130_fd_sc_hd__buf_1", pin = "A", output = "X", net = 0.003},
    {cell = "sky130_fd_sc_hd__nand2_1", pin = "A", output = "Y", net = 0.002},
    {cell = "sky130_fd_sc_hd__ebufn_2", pin = "A", output = "Z"},
]
