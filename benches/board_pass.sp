luaten s-parameters with the codes frozen, ports on the board as the flip-chip assembly has them

.include header.spice
.include cells.spice
.include spice/lna_rf.spice
.include spice/luaten_analog.spice
.include codes.spice
.include benches/package.spice
.include benches/frozen_circuit.spice
.param package_scale=1

* ports of 50 ohm at the board's ground, each reaching its pin through a signal bump
vp1 src1 0 dc 0 ac 2
rp1 src1 board_in 50
xbump_in board_in rf_in signal_bump
vp2 src2 0 dc 0 ac 0
rp2 src2 board_out 50
xbump_out board_out rf_out signal_bump

.control
set wr_singlescale
set wr_vecnames

* port 1 driven, then port 2
ac dec 100 50meg 200g
let v1_re = real(v(board_in))
let v1_im = imag(v(board_in))
let v2_re = real(v(board_out))
let v2_im = imag(v(board_out))
wrdata board_forward.txt v1_re v1_im v2_re v2_im

alter vp1 acmag=0
alter vp2 acmag=2
ac dec 100 50meg 200g
let v1_re = real(v(board_in))
let v1_im = imag(v(board_in))
let v2_re = real(v(board_out))
let v2_im = imag(v(board_out))
wrdata board_reverse.txt v1_re v1_im v2_re v2_im
.endc

.end
