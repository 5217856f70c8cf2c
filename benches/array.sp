** Hold array: bus capacitances of the idle array at 1 MHz

vdd vdd 0 {vdd}
* every cell idle, its selects and clears off
xarr vdd 0 inp inn outp outn
+ 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ hold_array

* buses held at vcm, the outputs driven differentially: the input-bus currents are then the net
* coupling of each input bus to its opposite-sign output less the same-sign one
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
voutp outp 0 {vdd/2} ac 1
voutn outn 0 {vdd/2} ac 1 180

.control
ac lin 1 1meg 1meg
let c_inn = imag(i(vinn)) / (2*pi*1e6)
let c_inp = imag(i(vinp)) / (2*pi*1e6)
let cptotal_ff = 1e15 * (c_inn - c_inp) / 2
let inn_ff = 1e15 * c_inn
let inp_ff = -1e15 * c_inp
echo "cptotal_ff = $&cptotal_ff"
echo "inn_net_ff = $&inn_ff"
echo "inp_net_ff = $&inp_ff"
.endc
.end
