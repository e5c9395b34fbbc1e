# A specification without the supply row, written by hand
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.5
temp = 25

[[spec]]
name = "tdtb_window_margin"
figure = "tdtb_margin.window_margin_ns"
min = 0
