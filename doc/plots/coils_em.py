"""Writes doc/plots/coils_em.png: L and Q of every drawn winding against frequency, 3D EM and fitted model.

Run after `make em`: .venv/bin/python doc/plots/coils_em.py build/layout/coils build/em doc/plots/coils_em.png
"""
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from luaten import em, emfit  # noqa: E402


def main(coils, emdir, png):
    table = json.loads((emdir / "figures.json").read_text())
    figure, (inductance, quality) = plt.subplots(1, 2, figsize=(10, 4), sharex=True)
    for row in table:
        record = em.structure(coils / f"{row['name']}.gds")
        pins = row["pins"]
        drawn = emfit.read_em(emdir / f"{row['name']}.s{len(record['ports'])}p", len(record["ports"]),
                              em.START, em.STOP, em.POINTS)
        model = emfit.model_network(row["kind"], row["params"], pins, drawn.f)
        for winding in range(1 if row["kind"] == "em_coil" else 2):
            label = row["name"] if row["kind"] == "em_coil" else f"{row['name']} {('shunt', 'series')[winding]}"
            f, l_em, q_em = emfit.winding_curves(drawn, row["kind"], pins, winding)
            _, l_fit, q_fit = emfit.winding_curves(model, row["kind"], pins, winding)
            line, = inductance.plot(f / 1e9, l_em * 1e12, lw=1.2, label=label)
            inductance.plot(f / 1e9, l_fit * 1e12, ls=":", lw=1.2, color=line.get_color())
            quality.plot(f / 1e9, q_em, lw=1.2, color=line.get_color())
            quality.plot(f / 1e9, q_fit, ls=":", lw=1.2, color=line.get_color())

    inductance.set_ylim(0, 1500)
    inductance.set_ylabel("L (pH)")
    quality.set_ylim(0, 30)
    quality.set_ylabel("Q")
    for axis in (inductance, quality):
        axis.set_xlabel("frequency (GHz)")
        axis.axvspan(24, 40, color="0.92")
        axis.grid(alpha=0.3)
    inductance.legend(fontsize=7, ncol=2)
    quality.set_title("solid: 3D EM, dotted: fitted model", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), pathlib.Path(sys.argv[3]))
