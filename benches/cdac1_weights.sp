Skorvi stage-1 array, bit weights and feedback factor

* The summing nodes ramp by 1 V in 1 us in opposite directions while every
* bottom-plate net is held at 0 V by its own source. Each source then carries
* its net's differential capacitance to the summing nodes times 1 V/us, and
* the ramp sources carry the whole summing-node capacitance. A bit's step,
* in 10-bit LSB referred to the input, is 512 times the sum of its two
* sides' shares of their conversion sections (b5 to b0 and the dummy); the
* dummy steps its p side alone, a half step of 8 LSB.

.param slope=1e6

* Summing-node ramps
vxp xp 0 pwl(0 0 1u 1)
vxn xn 0 pwl(0 0 1u -1)

* Bottom plates held at 0 V
vpb5 pb5 0 0
vpb4 pb4 0 0
vpb3 pb3 0 0
vpb2 pb2 0 0
vpb1 pb1 0 0
vpb0 pb0 0 0
vpbd pbd 0 0
vpbf pbf 0 0
vnb5 nb5 0 0
vnb4 nb4 0 0
vnb3 nb3 0 0
vnb2 nb2 0 0
vnb1 nb1 0 0
vnb0 nb0 0 0
vnbd nbd 0 0
vnbf nbf 0 0

xarray xp xn pb5 pb4 pb3 pb2 pb1 pb0 pbd pbf nb5 nb4 nb3 nb2 nb1 nb0 nbd nbf 0 cdac1_array

.tran 10n 1u

* Capacitances in fF
.meas tran cpb5 find par('1e15*i(vpb5)/slope') at=0.5u
.meas tran cpb4 find par('1e15*i(vpb4)/slope') at=0.5u
.meas tran cpb3 find par('1e15*i(vpb3)/slope') at=0.5u
.meas tran cpb2 find par('1e15*i(vpb2)/slope') at=0.5u
.meas tran cpb1 find par('1e15*i(vpb1)/slope') at=0.5u
.meas tran cpb0 find par('1e15*i(vpb0)/slope') at=0.5u
.meas tran cpbd find par('1e15*i(vpbd)/slope') at=0.5u
.meas tran cpbf find par('1e15*i(vpbf)/slope') at=0.5u
.meas tran cnb5 find par('-1e15*i(vnb5)/slope') at=0.5u
.meas tran cnb4 find par('-1e15*i(vnb4)/slope') at=0.5u
.meas tran cnb3 find par('-1e15*i(vnb3)/slope') at=0.5u
.meas tran cnb2 find par('-1e15*i(vnb2)/slope') at=0.5u
.meas tran cnb1 find par('-1e15*i(vnb1)/slope') at=0.5u
.meas tran cnb0 find par('-1e15*i(vnb0)/slope') at=0.5u
.meas tran cnbd find par('-1e15*i(vnbd)/slope') at=0.5u
.meas tran cnbf find par('-1e15*i(vnbf)/slope') at=0.5u
.meas tran cxp_ff find par('-1e15*i(vxp)/slope') at=0.5u
.meas tran cxn_ff find par('1e15*i(vxn)/slope') at=0.5u

* Conversion sections
.meas tran cpconv param='cpb5+cpb4+cpb3+cpb2+cpb1+cpb0+cpbd'
.meas tran cnconv param='cnb5+cnb4+cnb3+cnb2+cnb1+cnb0+cnbd'

* Steps against the ideal binary weights
.meas tran error_b5_lsb param='512*(cpb5/cpconv + cnb5/cnconv) - 512'
.meas tran error_b4_lsb param='512*(cpb4/cpconv + cnb4/cnconv) - 256'
.meas tran error_b3_lsb param='512*(cpb3/cpconv + cnb3/cnconv) - 128'
.meas tran error_b2_lsb param='512*(cpb2/cpconv + cnb2/cnconv) - 64'
.meas tran error_b1_lsb param='512*(cpb1/cpconv + cnb1/cnconv) - 32'
.meas tran error_b0_lsb param='512*(cpb0/cpconv + cnb0/cnconv) - 16'
.meas tran error_bd_lsb param='512*cpbd/cpconv - 8'
.meas tran max_weight_error_lsb param='max(max(max(max(max(max(abs(error_b5_lsb), abs(error_b4_lsb)), abs(error_b3_lsb)), abs(error_b2_lsb)), abs(error_b1_lsb)), abs(error_b0_lsb)), abs(error_bd_lsb))'

* Flip section's share of each summing node
.meas tran beta_p param='cpbf/cxp_ff'
.meas tran beta_n param='cnbf/cxn_ff'
.meas tran beta param='min(beta_p, beta_n)'

.control
set num_threads=1
.endc
.end
