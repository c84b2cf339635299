# usage: em.py solve COILS EMDIR [NAME ...] | em.py fit COILS EMDIR OUT
import json
import pathlib
import subprocess
import sys
import time
from importlib import metadata

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from luaten import em, emfit  # noqa: E402


def pins_by_port(record):
    index = {port["name"]: port["number"] - 1 for port in record["ports"]}
    return {pin: emfit.GROUND if name == "ground" else index[name] for pin, name in record["pins"].items()}


def touchstone_name(emdir, record):
    return emdir / f"{record['name']}.s{len(record['ports'])}p"


def solve(coils, emdir, names):
    for gds in sorted(coils.glob("*.gds")):
        if names and gds.stem not in names:
            continue
        started = time.time()
        config, record = em.prepare(gds, emdir / gds.stem)
        csv = em.solve(config)
        em.touchstone(csv, len(record["ports"]), touchstone_name(emdir, record))
        run = {"digest": record["digest"], "mesh": em.MESH, "seconds": round(time.time() - started),
               "palace-solver": metadata.version("palace-solver"), "gds2palace": metadata.version("gds2palace")}
        (emdir / f"{gds.stem}.run.json").write_text(json.dumps(run, indent=1))
        print(f"{gds.stem}: {run['seconds']} s", flush=True)


def fit(coils, emdir, out):
    root = pathlib.Path(__file__).resolve().parent.parent
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True)
    if commit.returncode != 0:
        raise SystemExit("no git commit to record")
    structures, runs, table = {}, [], []
    for gds in sorted(coils.glob("*.gds")):
        record = em.structure(gds)
        run = json.loads((emdir / f"{gds.stem}.run.json").read_text())
        if run["digest"] != record["digest"]:
            raise SystemExit(f"{gds.stem}: the EM run is of another drawing, run make em again")
        pins = pins_by_port(record)
        network = emfit.read_em(touchstone_name(emdir, record), len(record["ports"]), em.START, em.STOP, em.POINTS)
        params, _, error = emfit.fit(network, record["kind"], pins)
        structures[record["name"]] = {"kind": record["kind"], "params": params, "digest": record["digest"], "error": error,
                                      "pins": record["symbol"], "connect": record["connect"]}
        runs.append(f"{record['name']} {run['seconds']} s")
        drawn = emfit.figures(network, record["kind"], pins)
        model = emfit.figures(emfit.model_network(record["kind"], params, pins, network.f), record["kind"], pins)
        table.append({"name": record["name"], "kind": record["kind"], "pins": pins, "params": params,
                      "em": drawn, "fit": model, "error": error, "seconds": run["seconds"]})

    mesh = ", ".join(f"{key} {value}" for key, value in em.MESH.items())
    header = [
        f"em run: gds2palace {run['gds2palace']} and palace-solver {run['palace-solver']} on the SG13G2_FEM_200um stackup, "
        f"{em.START / 1e9:g} to {em.STOP / 1e9:g} GHz in {em.POINTS} points, {mesh}",
        "em run times: " + ", ".join(runs),
        f"drawing of commit {commit.stdout.strip()} (layout/coils.py)",
    ]
    emfit.write_models(out, structures, header)
    (emdir / "figures.json").write_text(json.dumps(table, indent=1))
    for row in table:
        print(row["name"], json.dumps({key: round(value, 15) if isinstance(value, float) else value
                                       for key, value in row["em"].items()}), f"fit error {row['error']:.4f}")


if __name__ == "__main__":
    action, coils, emdir = sys.argv[1], pathlib.Path(sys.argv[2]), pathlib.Path(sys.argv[3])
    emdir.mkdir(parents=True, exist_ok=True)
    if action == "solve":
        solve(coils, emdir, sys.argv[4:])
    elif action == "fit":
        fit(coils, emdir, pathlib.Path(sys.argv[4]))
    else:
        raise SystemExit(f"no action {action}")
