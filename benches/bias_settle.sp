bias chain settling, iptat start-up, code steps and comparator kickback

.include header.spice
.include cells.spice
.include spice/lna_rf.spice
.include spice/luaten_analog.spice
.include benches/package.spice
.options method=gear reltol=1e-4

.param tclk=20n t_iptat=0.2u t_first=3u t_gap=0.4u t_early=60n t_strobe=80n
.param t_stop={t_first + 4*t_gap}
.csparam t_iptat={t_iptat}
.csparam t_first={t_first}
.csparam t_gap={t_gap}
.csparam t_early={t_early}
.csparam t_strobe={t_strobe}
.csparam t_stop={t_stop}

* supplies through their wires, ground pins on their bumps, ptat reference switched on with a 50 ns edge
vvcc vcc_src 0 {vdd}
vvlogic vlogic_src 0 {vlogic}
xpackage vcc_src vcc vlogic_src vlogic vss vss_in vss1 vss2 vss3 vss_out package
iptat_src 0 ptat_src pwl(0 0 {t_iptat} 0 {t_iptat + 50n} {10u*(celsius + 273.15)/300.15})
vipt ptat_src iptat 0

* codes on every stage: 18, then 34, 50 and 34, each a search step of 16 lsb, two of them
* ending next to the crossing (near code 34 at every corner)
vd5 d5 0 pwl(0 0 {t_first} 0 {t_first + 100p} {vlogic})
vd4 d4 0 pwl(0 {vlogic} {t_first} {vlogic} {t_first + 100p} 0 {t_first + t_gap} 0 {t_first + t_gap + 100p} {vlogic}
+ {t_first + 2*t_gap} {vlogic} {t_first + 2*t_gap + 100p} 0)
vd1 d1 0 {vlogic}
vd0 d0 0 0

* strobe one clock cycle long, four cycles after every code step as cal_sar does,
* and once more with code 34 settled, for the kickback alone
vstrobe cmp_clk 0 pulse(0 {vlogic} {t_first - t_gap + t_strobe} 100p 100p {tclk - 100p} {t_gap})

rin rf_in vss_in 50
rout rf_out vss_out 50

xana rf_in rf_out vcc vlogic vss vss_in vss1 vss2 vss3 vss_out iptat
+ d0 d1 d0 d0 d4 d5 d0 d1 d0 d0 d4 d5 d0 d1 d0 d0 d4 d5
+ cmp_clk cmp1 cmp2 cmp3 luaten_analog

.save v(xana.vgn) v(xana.vs1) v(xana.vt1) v(xana.vs2) v(xana.vt2) v(xana.vs3) v(xana.vt3) v(cmp_clk)
.save @q.xana.xlna.xstage1.xqr.qnpn13g2[ic]

.control
tran 0.2n $&t_stop 0 1n

* vgn start-up, the last sample outside a 0.1% band
let t_before = t_first - 10n
meas tran vgn_final find v(xana.vgn) at=$&t_before
let vgn_out = (abs(v(xana.vgn)/vgn_final - 1) gt 1e-3) * (time lt t_before) * time
let vgn_settle_us = 1e6*(vecmax(vgn_out) - t_iptat)
print vgn_final vgn_settle_us

* residue of vs - vt against its final value, in lsb of that step, at the strobe and 20 ns earlier
* a step that ends far from the crossing also carries the vgn kick as a gain error of about 1%
* of vs - vt, which can't turn a decision, so the residue is judged on the steps that end at code 34
let residues = vector(6)
let early = vector(6)
let far = vector(3)
let kicks = vector(3)
let kicks_mv = vector(3)
let index = 0
foreach stage 1 2 3
  let diff = v(xana.vs$stage) - v(xana.vt$stage)
  foreach step 0 1 2
    let t_step = t_first + $step*t_gap
    let t_before = t_step - 10n
    let t_at = t_step + t_strobe - 0.1n
    let t_soon = t_step + t_early
    let t_final = t_step + t_gap - 10n
    meas tran diff_before find diff at=$&t_before
    meas tran diff_at find diff at=$&t_at
    meas tran diff_soon find diff at=$&t_soon
    meas tran diff_final find diff at=$&t_final
    let lsb = abs(diff_final - diff_before)/16
    if $step = 1
      let far[$stage - 1] = abs(diff_at - diff_final)/lsb
    else
      let residues[index] = abs(diff_at - diff_final)/lsb
      let early[index] = abs(diff_soon - diff_final)/lsb
      let index = index + 1
    end
  end

  * kickback, the largest change of vs - vt within 2 ns of the last strobe, before the latch
  * regenerates (3 ns at fast_cold next to the crossing); the latch's own kick comes after its decision
  let t_edge = t_first + 3*t_gap + t_strobe
  let t_ahead = t_edge - 0.1n
  let t_kick = t_edge + 2n
  meas tran diff_ahead find diff at=$&t_ahead
  meas tran kick_high max diff from=$&t_edge to=$&t_kick
  meas tran kick_low min diff from=$&t_edge to=$&t_kick
  let kick_up = abs(kick_high - diff_ahead)
  let kick_down = abs(kick_low - diff_ahead)
  let kicks_mv[$stage - 1] = 500*(kick_up + kick_down + abs(kick_up - kick_down))
  let kicks[$stage - 1] = kicks_mv[$stage - 1]/(1000*lsb)
  let offset_lsb = diff_ahead/lsb
  echo "crossing_distance_stage{$stage}_lsb = $&offset_lsb"
end
let residue_lsb = vecmax(residues)
let residue_60ns_lsb = vecmax(early)
let residue_far_lsb = vecmax(far)
let kick_lsb = vecmax(kicks)
let kick_mv = vecmax(kicks_mv)
meas tran vgn_low min v(xana.vgn) from=$&t_first to=$&t_stop
meas tran vgn_high max v(xana.vgn) from=$&t_first to=$&t_stop
let vgn_kick_mv = 1000*(vgn_high - vgn_low)
print residue_lsb residue_60ns_lsb residue_far_lsb kick_lsb kick_mv vgn_kick_mv
.endc

.end
