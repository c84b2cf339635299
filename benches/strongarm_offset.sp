strongarm offset by an input ramp under repeated strobes, then decision time and supply current

* the run folder's header may set vcm for its corner, because it comes later
.param vcm=0.3
.include header.spice
.include cells.spice

.param tclk=20n span=8m strobes=80
.param t_ramp={strobes*tclk} step={2*span/strobes} overdrive=10m
.param t_stop={t_ramp + 5*tclk}
.csparam tclk={tclk}
.csparam t_ramp={t_ramp}
.csparam t_stop={t_stop}
.csparam vlogic_level={vlogic}
.csparam vcm_level={vcm}
.csparam step={step}

.options method=gear reltol=1e-4

vvlogic vlogic 0 {vlogic}

* strobe through the kit buffer, first rising edge at half a period
vclk clk_src 0 pulse(0 {vlogic} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
xbuf clk clk_src vlogic 0 sg13g2_buf_2

* ramp across inn, then a fixed overdrive of each sign for the decision time
vinn inn 0 {vcm}
vinp inp 0 pwl(0 {vcm - span} {t_ramp} {vcm + span}
+ {t_ramp + 1n} {vcm - overdrive} {t_ramp + 2*tclk} {vcm - overdrive}
+ {t_ramp + 2*tclk + 1n} {vcm + overdrive} {t_stop} {vcm + overdrive})

xdut vlogic 0 clk inp inn out strongarm

.control
save clk inp inn out i(vvlogic)
let offsets = vector(8)
let index = 0

* each seed reloads the deck, because mc_source is what draws agauss again
foreach seed 101 102 103 104 105 106 107 108
  setseed $seed
  mc_source
  tran 20p $&t_stop

  let half = vlogic_level/2
  let first_edge = tclk/2

  * first strobe that reads inp above inn
  * the search starts after the first strobe, because the operating point can leave the nand latch half way
  * a flip that never comes leaves t_flip at 1 s, and the seed shows as 1000 mV
  let t_search = first_edge + tclk/2
  let t_flip = 1
  meas tran t_flip when v(out)=$&half rise=1 td=$&t_search
  let offset_mv = 1000
  if t_flip < t_ramp
    let t_strobe = first_edge + tclk*floor((t_flip - first_edge)/tclk) + 1n
    meas tran vin_flip find v(inp) at=$&t_strobe
    let offset_mv = 1000*(vin_flip - step/2 - vcm_level)
  end

  * decision time from the strobe to out, both signs
  let t_second = t_ramp + 2*tclk
  meas tran delay_fall trig v(clk) val=$&half rise=1 td=$&t_ramp targ v(out) val=$&half fall=1 td=$&t_ramp
  meas tran delay_rise trig v(clk) val=$&half rise=1 td=$&t_second targ v(out) val=$&half rise=1 td=$&t_second
  let delay_fall_ns = 1e9*delay_fall
  let delay_rise_ns = 1e9*delay_rise

  * supply current over the ramp, which toggles out once
  meas tran supply avg i(vvlogic) from=$&first_edge to=$&t_ramp
  let supply_ua = -1e6*supply

  echo "seed $seed offset_mv $&offset_mv delay_fall_ns $&delay_fall_ns delay_rise_ns $&delay_rise_ns supply_ua $&supply_ua"
  set offset_text = "$&offset_mv"
  setplot const
  let offsets[index] = $offset_text
  let index = index + 1
  destroy all
end

let offset_mean_mv = mean(offsets)
let offset_sigma_mv = sqrt(mean((offsets - offset_mean_mv)^2)*length(offsets)/(length(offsets) - 1))
print offsets
print offset_mean_mv offset_sigma_mv
.endc

.end
