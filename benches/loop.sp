replica bias loop gain, tian probe in each replica base feed

.options method=gear reltol=1e-4
.csparam vlogic_level={vlogic}

.include spice/lna_rf.spice
.include benches/package.spice

* supply through its wire, ground pins on their bumps, ptat reference
vvcc vcc_src 0 {vdd}
xwire vcc_src vcc supply_wire
xground vss_in vss1 vss2 vss3 vss_out rf_ground
xbias_ground vss bump
* ptat reference from the simulator temperature, which signoff sets
biptat 0 ptat_src i = 10u*(temper + 273.15)/300.15
vipt ptat_src iptat 0
.nodeset v(iptat)=1 v(vgn)=1

* code levels, set per run from the control block
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {vlogic}

xref vcc vss iptat vgn vt1 vt2 vt3 bias_ref
xdac1 vcc vss vgn d0 d1 d2 d3 d4 d5 vb1 vs1 bias_dac
xdac2 vcc vss vgn d0 d1 d2 d3 d4 d5 vb2 vs2 bias_dac
xdac3 vcc vss vgn d0 d1 d2 d3 d4 d5 vb3 vs3 bias_dac

* the loop of each stage is broken in the replica base resistor RBR of its stage cell, which it can't reach:
* a copy of RBR, held at the voltages of RBR's two ends, gives RBR's end currents, which are taken
* back out of its ends, and the loop runs instead through a second copy with a Tian probe on its replica
* side, so every impedance around the loop is kept; both copies must follow RBR's size in hbt_stage
ecopy_a1 copy_a1 0 xstage1.base 0 1
ecopy_b1 copy_b1 0 xstage1.repb 0 1
vend_a1 copy_a1 copy_ra1 0
vend_b1 copy_rb1 copy_b1 0
xrcopy1 copy_ra1 copy_rb1 0 rppd w=1u l=61.5u m=1 b=0
fcancel_a1 0 xstage1.base vend_a1 1
fcancel_b1 xstage1.repb 0 vend_b1 1
xrloop1 xstage1.base probe1 0 rppd w=1u l=61.5u m=1 b=0
vz1 xstage1.repb probe1 dc 0 ac 0
iz1 0 xstage1.repb dc 0 ac 0

ecopy_a2 copy_a2 0 xstage2.base 0 1
ecopy_b2 copy_b2 0 xstage2.repb 0 1
vend_a2 copy_a2 copy_ra2 0
vend_b2 copy_rb2 copy_b2 0
xrcopy2 copy_ra2 copy_rb2 0 rppd w=1u l=61.5u m=1 b=0
fcancel_a2 0 xstage2.base vend_a2 1
fcancel_b2 xstage2.repb 0 vend_b2 1
xrloop2 xstage2.base probe2 0 rppd w=1u l=61.5u m=1 b=0
vz2 xstage2.repb probe2 dc 0 ac 0
iz2 0 xstage2.repb dc 0 ac 0

ecopy_a3 copy_a3 0 xstage3.base 0 1
ecopy_b3 copy_b3 0 xstage3.repb 0 1
vend_a3 copy_a3 copy_ra3 0
vend_b3 copy_rb3 copy_b3 0
xrcopy3 copy_ra3 copy_rb3 0 rppd w=1u l=61.5u m=1 b=0
fcancel_a3 0 xstage3.base vend_a3 1
fcancel_b3 xstage3.repb 0 vend_b3 1
xrloop3 xstage3.base probe3 0 rppd w=1u l=61.5u m=1 b=0
vz3 xstage3.repb probe3 dc 0 ac 0
iz3 0 xstage3.repb dc 0 ac 0

* the three stages in their rf path, ports terminated at the ground pins beside them
xstage1 vcc1 vss1 b1 e1 c1 vb1 rcas1 rdec1 hbt_stage1
xstage2 vcc2 vss2 b2 e2 c2 vb2 rcas2 rdec2 hbt_stage2
xstage3 vcc3 vss3 b3 e3 c3 vb3 rcas3 rdec3 hbt_stage3
xnet rf_in rf_out vcc vss_in vss1 vss2 vss3 vss_out vcc1 vcc2 vcc3 b1 e1 c1 b2 e2 c2 b3 e3 c3
+ rcas1 rdec1 rcas2 rdec2 rcas3 rdec3 lna_networks
rin rf_in vss_in 50
rout rf_out vss_out 50

.control
let margins = vector(9)
let index = 0
foreach code 0 32 63
  * bit levels of the code
  let rest = $code
  foreach bit 5 4 3 2 1 0
    let weight = 2^$bit
    let level = vlogic_level*floor(rest/weight + 0.001)
    let rest = rest - weight*floor(rest/weight + 0.001)
    alter vd$bit dc = $&level
  end

  * the replica base current must all pass the probe, or the copies no longer match RBR
  op
  foreach stage 1 2 3
    let base_current = @q.xstage{$stage}.xqr.qnpn13g2[ib]
    let copy_error_pct = 100*abs(base_current + i(vz$stage))/base_current
    echo "copy_error_stage{$stage}_code{$code}_pct = $&copy_error_pct"
    if copy_error_pct > 1
      set copy_broken = 1
    end
  end
  destroy all

  foreach stage 1 2 3
    * voltage injection
    alter vz$stage acmag = 1
    alter iz$stage acmag = 0
    ac dec 40 10k 10g
    let tv = -v(probe$stage)/v(xstage{$stage}.repb)
    set voltage_plot = "$curplot"

    * current injection
    alter vz$stage acmag = 0
    alter iz$stage acmag = 1
    ac dec 40 10k 10g
    let ti = i(vz$stage)/(1 - i(vz$stage))

    * both injections combined, and the margin at the gain crossover
    let loop_gain = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
    let gain_db = db(loop_gain)
    let phase_deg = 180/pi*cph(loop_gain)
    meas ac crossover when gain_db=0 fall=1
    meas ac phase_crossover find phase_deg at=crossover
    meas ac gain_low find gain_db at=10k
    let margin = 180 + phase_crossover
    let crossover_mhz = crossover/1e6
    echo "phase_margin_stage{$stage}_code{$code} = $&margin"
    echo "crossover_mhz_stage{$stage}_code{$code} = $&crossover_mhz"
    echo "loop_gain_db_stage{$stage}_code{$code} = $&gain_low"
    alter iz$stage acmag = 0
    set margin_text = "$&margin"
    setplot const
    let margins[index] = $margin_text
    let index = index + 1
    destroy all
  end
end

let phase_margin_deg = vecmin(margins)
if $?copy_broken
  echo "the copies of RBR no longer match hbt_stage, so no phase margin is given"
else
  print phase_margin_deg
end
.endc

.end
