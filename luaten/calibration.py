from luaten import sim

STAGES = (1, 2, 3)
BITS = range(6)

# supplies and iptat settled from the operating point, so iptat leads enable from the start and
# enable follows the end of reset by ten clock cycles; the search's own 64-cycle wait covers the
# settling from the reset code
SETTLED_START = {"t_reset": 0.1e-6, "t_enable": 0.3e-6, "t_supply": 0, "t_iptat": 0, "t_iptat_rise": 50e-9, "trace": 0}


def calibrate(folder, corner, start=SETTLED_START, name="cal_pass.sp"):
    """The calibration pass: the whole circuit with the search logic, up to done plus a few cycles."""
    logic = sim.ROOT / "build" / "cal_sar.vvp"
    if not logic.is_file():
        raise sim.SimulationError(f"{logic} is missing; run make rtl")
    link = folder / "cal_sar.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(logic)
    lines = [f".param celsius={corner['temp']}", *(f".param {key}={value:g}" for key, value in start.items())]
    path = sim.deck("cal_pass.sp", folder, name, lines)
    figures = sim.run(path)
    cycles, iptat, power = sim.need(figures, "cycles", "iptat_in", "power_mw")
    replicas = sim.need(figures, *(f"replica{stage}" for stage in STAGES))
    codes = []
    for stage in STAGES:
        levels = sim.need(figures, *(f"bit{stage}_{bit}" for bit in BITS))
        codes.append(sum((level > float(corner["vlogic"]) / 2) << bit for bit, level in enumerate(levels)))
    return {"cycles": cycles, "iptat": iptat, "power_mw": power, "replicas": replicas, "codes": codes}


def replica_error_pct(result):
    target = 50 * result["iptat"]
    return ratio_error_pct(current / target for current in result["replicas"])


def tie_codes(folder, codes):
    """Levels for the buffer inputs of a pass with the codes frozen."""
    lines = [f".param c{stage}_{bit}={(code >> bit) & 1}" for stage, code in zip(STAGES, codes) for bit in BITS]
    (folder / "codes.spice").write_text("\n".join(lines) + "\n")


def ratio_error_pct(ratios):
    return max(abs(ratio - 1) * 100 for ratio in ratios)


def agreement_pct(first, second):
    return ratio_error_pct(later / earlier for earlier, later in zip(first, second))


def frozen_figures(first, figures):
    """Codes, RF-to-replica ratios, replica operating points and the agreement of a frozen pass with the calibration pass."""
    replicas = sim.need(figures, *(f"replica{stage}_op" for stage in STAGES))
    radio = sim.need(figures, *(f"rf{stage}_op" for stage in STAGES))
    cascodes = sim.need(figures, *(f"replica_cascode{stage}_vce" for stage in STAGES))
    replica_vce = sim.need(figures, *(f"replica{stage}_vce" for stage in STAGES))
    ratios = [rf / (8 * replica) for rf, replica in zip(radio, replicas)]
    lines = {f"code{stage}": code for stage, code in zip(STAGES, first["codes"])}
    lines.update({f"rf_to_replica{stage}": ratio for stage, ratio in zip(STAGES, ratios)})
    lines["rf_to_replica_error_pct"] = ratio_error_pct(ratios)
    lines.update({f"replica_cascode{stage}_vce": vce for stage, vce in zip(STAGES, cascodes)})
    lines.update({f"replica{stage}_vce": vce for stage, vce in zip(STAGES, replica_vce)})
    lines["replica_cascode_vce_min"] = min(cascodes)
    lines["pass_agreement_pct"] = agreement_pct(first["replicas"], replicas)
    return lines


DEVICE_TERMS = ("rf{}_op", "rf{}_vce", "rf{}_vcb", "cascode{}_ic", "cascode{}_vce", "cascode{}_vcb")


def device_points(figures):
    """Collector current, collector-emitter and collector-base voltage of every common-emitter (rf) and
    common-base (cascode) device of a frozen pass, and the collector-base of the output cascode device."""
    names = [term.format(stage) for stage in STAGES for term in DEVICE_TERMS]
    points = dict(zip(names, sim.need(figures, *names)))
    points["output_cb_vcb"] = points["cascode3_vcb"]
    return points


def far_end(temperature, ends=(-40.0, 105.0)):
    """The other end of the temperature range, for a part calibrated at one end."""
    low, high = ends
    if float(temperature) == low:
        return high
    if float(temperature) == high:
        return low
    raise ValueError(f"{temperature} C is not an end of the range {low} to {high} C")
