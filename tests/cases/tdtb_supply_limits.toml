# A specification with a supply row, written by hand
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

[[spec]]
name = "tdtb_window_margin_supply"
figure = "tdtb_margin.window_margin_ns"
min = 0
at = {vdd = [1.8, 0.45, 1.0], temp = [-40, 100]}
corners = ["tt"]
