strongarm offset by an input ramp under repeated strobes, then decision time and supply current

* the run folder's header may set vcm for its corner, because it comes later
.param vcm=0.3
.include header.spice
.include cells.spice
.include benches/package.spice

.param tclk=20n span=8m strobes=80
.param t_ramp={strobes*tclk} step={2*span/strobes} overdrive=10m
.param t_stop={t_ramp + 5*tclk}
.csparam tclk={tclk}
.csparam t_ramp={t_ramp}
.csparam t_stop={t_stop}
.csparam vlogic_level={vlogic}
.csparam vcm_level={vcm}
.csparam step={step}
.csparam strobes_count={strobes}

.options method=gear reltol=1e-4

* logic ground of the comparator on its bump
vvlogic vlogic 0 {vlogic}
xground vss bump

* strobe through the kit buffer, first rising edge at half a period
vclk clk_src 0 pulse(0 {vlogic} {tclk/2} 100p 100p {tclk/2 - 100p} {tclk})
xbuf clk clk_src vlogic vss sg13g2_buf_2

* ramp across inn, then a fixed overdrive of each sign for the decision time
* both inputs see the 1.5 kohm of their rsil loads, which is what turns kickback into input error
vinn inn_source 0 {vcm}
rinn inn_source inn 1.5k
vinp inp_source 0 pwl(0 {vcm - span} {t_ramp} {vcm + span}
+ {t_ramp + 1n} {vcm - overdrive} {t_ramp + 2*tclk} {vcm - overdrive}
+ {t_ramp + 2*tclk + 1n} {vcm + overdrive} {t_stop} {vcm + overdrive})

rinp inp_source inp 1.5k

xdut vlogic vss clk inp inn out strongarm

.control
save clk inp inn inp_source out i(vvlogic)
let offsets = vector(8)
let index = 0

* each seed reloads the deck, because mc_source is what draws agauss again
foreach seed 101 102 103 104 105 106 107 108
  setseed $seed
  mc_source
  tran 20p $&t_stop

  let half = vlogic_level/2
  let first_edge = tclk/2

  * out is read just before the next strobe, as the logic does, because a strobe near
  * the trip point can glitch the nand latch while both sides fall together
  * only the first flip counts, and a flip that never comes shows as 1000 mV
  let offset_mv = 1000
  let previous = 1
  let strobe = 1
  while strobe < strobes_count
    let t_strobe = first_edge + strobe*tclk
    let t_sample = t_strobe + tclk - 1n
    meas tran decision find v(out) at=$&t_sample
    if decision > half
      if previous < half
        if offset_mv > 999
          meas tran vin_flip find v(inp_source) at=$&t_strobe
          let offset_mv = 1000*(vin_flip - step/2 - vcm_level)
        end
      end
    end
    let previous = decision
    let strobe = strobe + 1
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
