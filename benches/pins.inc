* Papavol bench pins: the macro's digital inputs, driven through a kit cell
* (sky130_fd_sc_hd__buf_2 on the driving chip's supply, as the chip's logic would drive them).
* Sources INP and INN go through RS = 100 Ohm per side in every bench (the driving stage's output).
.subckt papavol_pin A Y VDD VSS
x1 A VSS VSS VDD VDD Y sky130_fd_sc_hd__buf_2
.ends papavol_pin
