** Cb bank: the weight of each bit against its binary share of the bank, both halves, at 1 MHz
* Nine banks side by side: bank k with bit k alone on, bank 7 with every bit on, bank 8 with every
* bit off, Cx and the flush off in all. Each bank's input buses are held at vcm by sources of their
* own, so their currents part the banks; the outputs are shared and driven differentially, as the OTA
* drives them, so a bit's weight is the change of its net positive-feedback capacitance.

vdd vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
voutp outp 0 {vdd/2} ac 1
voutn outn 0 {vdd/2} ac 1 180

* bank 0: bit 0 alone on
x0 vdd 0 ip0 in0 outp outn vcm
+ vdd 0 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 cb_bank
vip0 ip0 0 {vdd/2}
vin0 in0 0 {vdd/2}
* bank 1: bit 1 alone on
x1 vdd 0 ip1 in1 outp outn vcm
+ 0 vdd vdd 0 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 cb_bank
vip1 ip1 0 {vdd/2}
vin1 in1 0 {vdd/2}
* bank 2: bit 2 alone on
x2 vdd 0 ip2 in2 outp outn vcm
+ 0 vdd 0 vdd vdd 0 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 cb_bank
vip2 ip2 0 {vdd/2}
vin2 in2 0 {vdd/2}
* bank 3: bit 3 alone on
x3 vdd 0 ip3 in3 outp outn vcm
+ 0 vdd 0 vdd 0 vdd vdd 0
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 cb_bank
vip3 ip3 0 {vdd/2}
vin3 in3 0 {vdd/2}
* bank 4: bit 4 alone on
x4 vdd 0 ip4 in4 outp outn vcm
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ vdd 0 0 vdd 0 vdd 0 vdd 0 cb_bank
vip4 ip4 0 {vdd/2}
vin4 in4 0 {vdd/2}
* bank 5: bit 5 alone on
x5 vdd 0 ip5 in5 outp outn vcm
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd vdd 0 0 vdd 0 vdd 0 cb_bank
vip5 ip5 0 {vdd/2}
vin5 in5 0 {vdd/2}
* bank 6: bit 6 alone on
x6 vdd 0 ip6 in6 outp outn vcm
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd vdd 0 0 vdd 0 cb_bank
vip6 ip6 0 {vdd/2}
vin6 in6 0 {vdd/2}
* bank 7: every bit on
x7 vdd 0 ip7 in7 outp outn vcm
+ vdd 0 vdd 0 vdd 0 vdd 0
+ vdd 0 vdd 0 vdd 0 0 vdd 0 cb_bank
vip7 ip7 0 {vdd/2}
vin7 in7 0 {vdd/2}
* bank 8: every bit off
x8 vdd 0 ip8 in8 outp outn vcm
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 cb_bank
vip8 ip8 0 {vdd/2}
vin8 in8 0 {vdd/2}

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
* The inn half couples inn to outn (driven at -1) and the inp half inp to outp (at +1), so with the
* input buses at AC ground each half's coupling C gives -omega C and +omega C in imag(i(vin)) and
* imag(i(vip)). The bank's LSB is its whole span over 127, which is what the trim search steps by.
let n_span = -(imag(i(vin7)) - imag(i(vin8))) / omega
let p_span = (imag(i(vip7)) - imag(i(vip8))) / omega
let n_lsb = n_span / 127
let p_lsb = p_span / 127
let worst = 0
foreach bit 0 1 2 3 4 5 6
  let n_w = -(imag(i(vin$bit)) - imag(i(vin8))) / omega
  let p_w = (imag(i(vip$bit)) - imag(i(vip8))) / omega
  let n_err = abs(n_w / n_lsb - 2^$bit)
  let p_err = abs(p_w / p_lsb - 2^$bit)
  let n_ff = 1e15 * n_w
  let p_ff = 1e15 * p_w
  echo "bit $bit: inn half $&n_ff fF, inp half $&p_ff fF"
  if n_err > worst
    let worst = n_err
  end
  if p_err > worst
    let worst = p_err
  end
end
let n_lsb_ff = 1e15 * n_lsb
let p_lsb_ff = 1e15 * p_lsb
echo "lsb_inn_ff = $&n_lsb_ff"
echo "lsb_inp_ff = $&p_lsb_ff"
echo "bit_error_lsb = $&worst"
.endc
.end
