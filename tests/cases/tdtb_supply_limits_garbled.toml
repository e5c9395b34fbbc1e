# A supply row with a garbled supply, written by hand
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.5
temp = 25

[[spec]]
name = "tdtb_window_margin_supply"
figure = "tdtb_margin.window_margin_ns"
min = 0
at = {vdd = [0.45, 1.0V], temp = [25]}
