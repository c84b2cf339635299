luaten charge kick into one inner node with the codes frozen, ports terminated

.include header.spice
.include cells.spice
.include spice/lna_rf.spice
.include spice/luaten_analog.spice
.include codes.spice
.include benches/package.spice
.include benches/frozen_circuit.spice
.param package_scale=1

* ports terminated in 50 ohm at the ground pins beside them
rin rf_in vss_in 50
rout rf_out vss_out 50

* 2 fC in a triangle 1 ps wide at kick_at, into the node that the bench names (kick 1 to 6), each
* against its local ground; the others stay off
.param kick_peak=4m
ikick1 vss1 xana.xlna.xstage1.cas pwl(0 0 {kick_at} 0 {kick_at+0.5p} {kick_peak*(kick==1)} {kick_at+1p} 0)
ikick2 vss2 xana.xlna.xstage2.cas pwl(0 0 {kick_at} 0 {kick_at+0.5p} {kick_peak*(kick==2)} {kick_at+1p} 0)
ikick3 vss3 xana.xlna.xstage3.cas pwl(0 0 {kick_at} 0 {kick_at+0.5p} {kick_peak*(kick==3)} {kick_at+1p} 0)
ikick4 xana.xlna.xnet.gnet1 xana.xlna.xnet.xis1.cold pwl(0 0 {kick_at} 0 {kick_at+0.5p} {kick_peak*(kick==4)} {kick_at+1p} 0)
ikick5 xana.xlna.xnet.gnet2 xana.xlna.xnet.xis2.cold pwl(0 0 {kick_at} 0 {kick_at+0.5p} {kick_peak*(kick==5)} {kick_at+1p} 0)
ikick6 vss_out xana.xlna.xnet.xout.cold pwl(0 0 {kick_at} 0 {kick_at+0.5p} {kick_peak*(kick==6)} {kick_at+1p} 0)

.control
save v(rf_out) v(vss_out)
tran 0.5p 1.2n 0 0.5p
linearize v(rf_out) v(vss_out)
let output = v(rf_out) - v(vss_out)
set wr_singlescale
set wr_vecnames
wrdata kick.txt output
.endc

.end
