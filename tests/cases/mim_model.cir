* Model capacitance of lone cap_mim_m3_1 devices at tt (the kit's library, from kit.spice)
.include kit.spice
x235 a 0 sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
x8 b 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
x28 c 0 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
va a 0 dc 0 ac 1
vb b 0 dc 0 ac 1
vc c 0 dc 0 ac 1
.control
* C = Im(Y) / omega at 1 MHz, where the series resistance does not count
ac lin 1 1e6 1e6
let c235 = -imag(i(va)) / (2 * pi * 1e6)
let c8 = -imag(i(vb)) / (2 * pi * 1e6)
let c28 = -imag(i(vc)) / (2 * pi * 1e6)
print c235 c8 c28
.endc
.end
