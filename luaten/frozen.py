import numpy as np

from luaten import calibration, model, rf, sim

# the code that each stage holds where a point does not set it
MID = 34
FREQUENCY_SWEEP = "lin 5 24g 40g"
OPERATING_POINTS = "operating_points.txt"

CURRENTS = {
    "idac": "@n.xana.xdac{stage}.xmmaster.nsg13_hv_pmos[ids]",
    "isense": "@n.xana.xdac{stage}.xmsense.nsg13_hv_pmos[ids]",
    "ivb": "@n.xana.xdac{stage}.xmvb.nsg13_hv_pmos[ids]",
    "itarget": "@n.xana.xref.xmtarget{stage}.nsg13_hv_nmos[ids]",
    "irep": "@q.xana.xlna.xstage{stage}.xqr.qnpn13g2[ic]",
    "irf": "@q.xana.xlna.xstage{stage}.xqce.qnpn13g2[ic]",
}
VOLTAGES = {"vs": "v(xana.vs{stage})", "vt": "v(xana.vt{stage})"}


def control(points):
    """A control block with an operating point or a noise run at each code set.

    The noise run gives S21 as well as the noise figure, and its operating point leaves the device currents
    to be read, but not the node voltages."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (codes, radio) in enumerate(points):
        for stage, code in zip(calibration.STAGES, codes):
            for bit, level in enumerate(model.bit_levels(code)):
                lines.append(f"alter vcode{stage}_{bit} dc={'$&vlogic_level' if level else 0}")
        lines.append(f"noise v(rf_out, vss_out) vp1 {FREQUENCY_SWEEP}" if radio else "op")
        vectors = {"iptat": "i(vipt)"} if not radio else {}
        vectors.update({f"{name}{stage}": vector.format(stage=stage)
                        for stage in calibration.STAGES
                        for name, vector in (CURRENTS if radio else {**CURRENTS, **VOLTAGES}).items()})
        lines += [f"let {name}_{index} = {vector}" for name, vector in vectors.items()]
        # a file of its own keeps solver notes of the later analyses out of these lines
        lines.append(f"print {' '.join(f'{name}_{index}' for name in vectors)} >> {OPERATING_POINTS}")
        if radio:
            lines += ["setplot previous", f"wrdata noise_{index}.txt inoise_spectrum",
                      f"wrdata gain_{index}.txt onoise_spectrum inoise_spectrum"]
    return lines + [".endc", ""]


def simulate(folder, netlists, name, celsius, points):
    """Run the frozen circuit at one temperature over the code sets, and read back every point."""
    run = folder / name
    run.mkdir(exist_ok=True)
    for include, source in zip(("header.spice", "cells.spice"), netlists):
        link = run / include
        link.unlink(missing_ok=True)
        link.symlink_to(source.resolve())
    calibration.tie_codes(run, (MID, MID, MID))
    (run / "model_control.spice").write_text("\n".join(control(points)))
    (run / OPERATING_POINTS).unlink(missing_ok=True)
    sim.run_at_temperature(run, "model_rf.sp", "model_rf.sp", celsius)
    try:
        text = (run / OPERATING_POINTS).read_text()
    except OSError:
        raise sim.SimulationError(f"{name} wrote no {OPERATING_POINTS}") from None
    figures = {key.lower(): float(value) for key, value in sim.FIGURE.findall(text)}

    expected = np.array(model.FREQUENCIES_GHZ) * 1e9
    results = []
    for index, (codes, radio) in enumerate(points):
        point = {"codes": codes, "celsius": celsius}
        for name in CURRENTS if radio else {**CURRENTS, **VOLTAGES}:
            point[name] = np.abs(sim.need(figures, *(f"{name}{stage}_{index}" for stage in calibration.STAGES)))
        if radio:
            frequency, noise = rf.noise_figure_db(run / f"noise_{index}.txt")
            gain_frequency, gain = rf.noise_gain_db(run / f"gain_{index}.txt")
            if not (np.allclose(frequency, expected) and np.allclose(gain_frequency, expected)):
                raise sim.SimulationError(f"{name} point {index} is not at {model.FREQUENCIES_GHZ} GHz")
            point["s21_db"], point["nf_db"] = gain, noise
        else:
            point["iptat"], = sim.need(figures, f"iptat_{index}")
        results.append(point)
    return results
