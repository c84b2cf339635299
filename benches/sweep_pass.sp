luaten s-parameters with the codes frozen, over the parasitics of the package and the rf level

.include header.spice
.include cells.spice
.include spice/lna_rf.spice
.include spice/luaten_analog.spice
.include codes.spice
.include benches/package.spice
.include benches/frozen_circuit.spice
.param package_scale=1

* ports of 50 ohm, each referenced at the ground pins beside it
vp1 src1 vss_in dc 0 ac 2
rp1 src1 rf_in 50
vp2 src2 vss_out dc 0 ac 0
rp2 src2 rf_out 50

.control
set wr_singlescale
set wr_vecnames

* stability over the parasitics, 0.05 to 200 GHz: the estimates as they are, every inductance of
* the package and the rf level together at 0.5 and 2 times, and each group at 0.5 and 2 times in turn
ac dec 100 50meg 200g
let v1_re = real(v(rf_in) - v(vss_in))
let v1_im = imag(v(rf_in) - v(vss_in))
let v2_re = real(v(rf_out) - v(vss_out))
let v2_im = imag(v(rf_out) - v(vss_out))
wrdata sweep_nominal_forward.txt v1_re v1_im v2_re v2_im

alter vp1 acmag=0
alter vp2 acmag=2
ac dec 100 50meg 200g
let v1_re = real(v(rf_in) - v(vss_in))
let v1_im = imag(v(rf_in) - v(vss_in))
let v2_re = real(v(rf_out) - v(vss_out))
let v2_im = imag(v(rf_out) - v(vss_out))
wrdata sweep_nominal_reverse.txt v1_re v1_im v2_re v2_im

foreach scale package_scale bump_scale wire_scale plane_scale bus_scale return_scale emitter_scale strap_scale
  foreach factor 0.5 2
    alterparam $scale=$factor
    reset
    alter vp1 acmag=2
    alter vp2 acmag=0
    ac dec 100 50meg 200g
    let v1_re = real(v(rf_in) - v(vss_in))
    let v1_im = imag(v(rf_in) - v(vss_in))
    let v2_re = real(v(rf_out) - v(vss_out))
    let v2_im = imag(v(rf_out) - v(vss_out))
    wrdata sweep_{$scale}_{$factor}_forward.txt v1_re v1_im v2_re v2_im

    alter vp1 acmag=0
    alter vp2 acmag=2
    ac dec 100 50meg 200g
    let v1_re = real(v(rf_in) - v(vss_in))
    let v1_im = imag(v(rf_in) - v(vss_in))
    let v2_re = real(v(rf_out) - v(vss_out))
    let v2_im = imag(v(rf_out) - v(vss_out))
    wrdata sweep_{$scale}_{$factor}_reverse.txt v1_re v1_im v2_re v2_im
  end
  alterparam $scale=1
end

.endc

.end
