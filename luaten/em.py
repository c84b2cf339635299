import json
import pathlib
import re
import subprocess
import sys

import numpy as np
import skrf

START = 1e9
STOP = 60e9
POINTS = 60

# mesh of the runs behind the fitted models, from the mesh study in the design notes
MESH = {"refined_cellsize": 2, "cells_per_wavelength": 10, "meshsize_max": 70}


def structure(gds):
    gds = pathlib.Path(gds)
    return json.loads(gds.with_suffix(".json").read_text())


def prepare(gds, folder, mesh=MESH, ranks=8):
    from gds2palace import gds_reader, simulation_setup, stackup_reader

    record = structure(gds)
    stackup = pathlib.Path(stackup_reader.__file__).parent / "stackups" / "SG13G2_FEM_200um.xml"
    materials, dielectrics, metals = stackup_reader.read_substrate(str(stackup))
    ports = simulation_setup.all_simulation_ports()
    for port in record["ports"]:
        ports.add_port(simulation_setup.simulation_port(
            portnumber=port["number"], voltage=1, port_Z0=50, source_layernum=200 + port["number"],
            from_layername=port["from"], to_layername=port["to"], direction="z"))
    layers = metals.getlayernumbers()
    layers.extend(ports.portlayers)
    # via cuts closer than 1.2 um merge into one block whose conductivity counts the cuts
    polygons = gds_reader.read_gds(str(gds), layers, purposelist=[0], metals_list=metals,
                                   preprocess=True, merge_polygon_size=1.2)

    # gmsh opens a window unless no_gui is set, and there is no display here
    settings = {
        "unit": 1e-6, "margin": 50, "fstart": START, "fstop": STOP, "fstep": (STOP - START) / (POINTS - 1),
        "adaptive_mesh_iterations": 0, "no_gui": True,
        "simulation_ports": ports, "materials_list": materials, "dielectrics_list": dielectrics,
        "metals_list": metals, "layernumbers": layers, "allpolygons": polygons,
        "sim_path": str(folder), "model_basename": record["name"], "MPI_RANKS": ranks,
    }
    settings.update(mesh)
    folder.mkdir(parents=True, exist_ok=True)
    config, _ = simulation_setup.create_palace(ports.all_active_excitations(), settings)

    # no mesh refinement follows, so the error estimate would only cost time
    config = pathlib.Path(config)
    setup = json.loads(config.read_text())
    setup["Solver"]["Linear"]["EstimatorMaxIts"] = 0
    config.write_text(json.dumps(setup, indent=1))
    return config, record


def solve(config, ranks=8):
    palace = pathlib.Path(sys.executable).parent / "palace"
    command = [str(palace), "-np", str(ranks), config.name]
    with open(config.parent / "palace.log", "w") as log:
        done = subprocess.run(command, cwd=config.parent, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RuntimeError(f"palace failed on {config}, see {config.parent / 'palace.log'}")
    found = sorted(config.parent.rglob("port-S.csv"))
    if not found:
        raise RuntimeError(f"palace wrote no port-S.csv under {config.parent}")
    return found[-1]


# port-S.csv holds one row a frequency: f (GHz), then |S[i][j]| (dB) and arg(S[i][j]) (deg.)
def touchstone(csv, count, out):
    lines = [line for line in pathlib.Path(csv).read_text().splitlines() if line.strip()]
    names = [name.strip() for name in lines[0].split(",")]
    table = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    frequency = table[:, 0] * 1e9
    s = np.zeros((len(frequency), count, count), complex)
    for i in range(count):
        for j in range(count):
            magnitude = next(k for k, n in enumerate(names) if re.match(rf"\|S\[{i + 1}\]\[{j + 1}\]\|", n))
            angle = next(k for k, n in enumerate(names) if re.match(rf"arg\(S\[{i + 1}\]\[{j + 1}\]\)", n))
            s[:, i, j] = 10 ** (table[:, magnitude] / 20) * np.exp(1j * np.radians(table[:, angle]))
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)
    network.write_touchstone(str(out.with_suffix("")), form="ri")
    return network
