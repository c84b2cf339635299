import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from luaten import emfit
from luaten.rf import read_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
FREQUENCY = np.linspace(1e9, 60e9, 60)

COIL = dict(l=300e-12, r0=0.6, rskin=2, lskin=30e-12, cw=3e-15, cp=12e-15, rp=200, cn=10e-15, rn=300)
XFMR = dict(l1=380e-12, r01=0.8, rskin1=2.5, lskin1=40e-12, l2=410e-12, r02=0.9, rskin2=3, lskin2=45e-12, k=0.65,
            cwp=5e-15, cwn=4e-15, cp1=15e-15, rp1=150, cn1=12e-15, rn1=250, cp2=11e-15, rp2=180, cn2=10e-15, rn2=300)
TAP = dict(l0=25e-12, r0=0.3, l1=360e-12, r01=0.7, rskin1=2.5, lskin1=40e-12, l2=400e-12, r02=0.8, rskin2=3,
           lskin2=45e-12, k=0.6, cab=10e-15, cc=20e-15, rc=5, ct=15e-15, rt=10, ca=30e-15, ra=20, cb=40e-15, rb=8)

# name: kind, values, pin map
STRUCTURES = {
    "coil": ("em_coil", COIL, {"p": 0, "n": 1}),
    "shunt": ("em_coil", COIL, {"p": 0, "n": emfit.GROUND}),
    "interstage": ("em_xfmr", XFMR, {"p1": 0, "n1": 1, "p2": 0, "n2": 2}),
    "balun": ("em_xfmr", dict(XFMR, k=-0.7), {"p1": 0, "n1": 1, "p2": 2, "n2": 3}),
    "tap": ("em_tap", TAP, {"c": 0, "a": 1, "b": 2}),
    "input": ("em_tap", TAP, {"c": 0, "a": emfit.GROUND, "b": 1}),
    "opposed": ("em_tap", dict(TAP, k=-0.35), {"c": 0, "a": emfit.GROUND, "b": 1}),
}

# name: subcircuit pins, nodes given to the model; a pin left out is tied to port 0 in the testbench
WIRING = {
    "tap": (["p1", "n1", "p2", "n2", "sub"], ["p1", "n1", "n2", "sub"]),
    "input": (["p1", "n1", "p2", "n2", "sub"], ["p1", "n1", "p2", "sub"]),
}


def port_count(name):
    kind, _, pins = STRUCTURES[name]
    return emfit.circuit(kind, pins).ports


def touchstone(folder, name):
    kind, values, pins = STRUCTURES[name]
    network = emfit.model_network(kind, values, pins, FREQUENCY)
    path = folder / f"{name}.s{network.nports}p"
    network.write_touchstone(str(path))
    return path


def damaged(folder, name, mend):
    original = touchstone(folder, name)
    path = original.with_name(f"{name}_damaged{original.suffix}")
    path.write_text("\n".join(mend(original.read_text().splitlines())) + "\n")
    return path


def with_token(lines, row, column, text):
    """The lines with one number of one data line replaced by text, or dropped when text is None."""
    tokens = lines[row].split()
    tokens[column:column + 1] = [] if text is None else [text]
    return lines[:row] + [" ".join(tokens)] + lines[row + 1:]


@pytest.mark.parametrize("name", ["coil", "interstage", "tap", "input", "opposed"])
def test_fit_recovers_known_values(tmp_path, name):
    kind, values, pins = STRUCTURES[name]
    network = emfit.read_em(touchstone(tmp_path, name), port_count(name))
    params, fitted, error = emfit.fit(network, kind, pins)

    assert error < 1e-6
    assert set(fitted) == set(emfit.circuit(kind, pins).fitted)
    for parameter in fitted:
        assert params[parameter] == pytest.approx(values[parameter], rel=0.01), parameter


def test_dropped_elements():
    def dropped(name):
        kind, _, pins = STRUCTURES[name]
        return set(emfit.MODELS[kind]["parameters"]) - set(emfit.circuit(kind, pins).fitted)

    # p1 and p2 share the collector, so cwp is shorted and the end branch at p2 merges into that at p1
    assert dropped("interstage") == {"cwp", "cp2", "rp2"}
    assert dropped("balun") == set()

    # with a on the plane, cab lies across the end branch at b
    assert dropped("tap") == set()
    assert dropped("input") == {"cab", "ca", "ra"}

    # with n on ground, cw is parallel to the end branch at p
    assert dropped("shunt") == {"cw", "cn", "rn"}
    params = emfit.complete("em_coil", STRUCTURES["shunt"][2], COIL)
    assert params["cw"] == 0 and params["cn"] == 0 and params["l"] == COIL["l"]


def test_figures_from_model():
    kind, values, pins = STRUCTURES["shunt"]
    network = emfit.model_network(kind, values, pins, FREQUENCY)
    found = emfit.figures(network, kind, pins)
    z = 1 / emfit.admittance(kind, values, [30e9], pins)[0, 0, 0]
    assert found["l"] == pytest.approx(z.imag / (2 * np.pi * 30e9), rel=1e-6)
    assert found["q"] == pytest.approx(z.imag / z.real, rel=1e-6)

    # a large end capacitance brings the self-resonance into the grid
    loaded = dict(values, cp=60e-15, rp=5)
    fine = np.linspace(1e9, 60e9, 5901)
    reactance = (1 / emfit.admittance(kind, loaded, fine, pins)[:, 0, 0]).imag
    exact = fine[np.flatnonzero(reactance < 0)[0]]
    found = emfit.figures(emfit.model_network(kind, loaded, pins, FREQUENCY), kind, pins)
    assert found["resonance"] == pytest.approx(exact, rel=0.02)

    # with the capacitances near zero, k at 30 GHz follows from the winding reactances alone
    pins = {"p1": 0, "n1": emfit.GROUND, "p2": 1, "n2": emfit.GROUND}
    bare = {name: value * 1e-6 if name.startswith("c") else value for name, value in XFMR.items()}
    coupled = emfit.figures(emfit.model_network("em_xfmr", bare, pins, FREQUENCY), "em_xfmr", pins)
    w = 2 * np.pi * 30e9
    reactances = [w * bare[f"l{i}"] + (1j * w * bare[f"lskin{i}"] * bare[f"rskin{i}"]
                                       / (bare[f"rskin{i}"] + 1j * w * bare[f"lskin{i}"])).imag for i in (1, 2)]
    mutual = w * bare["k"] * np.sqrt(bare["l1"] * bare["l2"])
    assert coupled["k"] == pytest.approx(mutual / np.sqrt(reactances[0] * reactances[1]), rel=1e-4)
    assert coupled["l2"] == pytest.approx(reactances[1] / w, rel=1e-4)
    assert coupled["resonance1"] is None


def test_tap_figures():
    # with the capacitances near zero, both windings hold the lead and k follows from l0 and the mutual of l1 and l2
    kind, _, pins = STRUCTURES["tap"]
    bare = {name: value * 1e-6 if name.startswith("c") else value for name, value in TAP.items()}
    network = emfit.model_network(kind, bare, pins, FREQUENCY)
    found = emfit.figures(network, kind, pins)
    w = 2 * np.pi * 30e9
    reactances = [w * (bare["l0"] + bare[f"l{i}"]) + (1j * w * bare[f"lskin{i}"] * bare[f"rskin{i}"]
                                                      / (bare[f"rskin{i}"] + 1j * w * bare[f"lskin{i}"])).imag
                  for i in (1, 2)]
    mutual = w * (bare["l0"] + bare["k"] * np.sqrt(bare["l1"] * bare["l2"]))
    assert found["l1"] == pytest.approx(reactances[0] / w, rel=1e-4)
    assert found["l2"] == pytest.approx(reactances[1] / w, rel=1e-4)
    assert found["k"] == pytest.approx(mutual / np.sqrt(reactances[0] * reactances[1]), rel=1e-4)

    f, inductance, _ = emfit.winding_curves(network, kind, pins, 1)
    assert f[29] == 30e9 and inductance[29] == pytest.approx(found["l2"], rel=1e-9)

    # a on the plane leaves winding 1 as the impedance of port c with b open
    kind, _, pins = STRUCTURES["input"]
    network = emfit.model_network(kind, bare, pins, FREQUENCY)
    assert emfit.figures(network, kind, pins)["l1"] == pytest.approx(reactances[0] / w, rel=1e-4)


def spice_admittance(folder, name, models):
    kind, _, pins = STRUCTURES[name]
    ports = port_count(name)
    inside = ["0" if pins[pin] == emfit.GROUND else f"port{pins[pin]}" for pin in emfit.MODELS[kind]["pins"]] + ["0"]
    own = [*emfit.MODELS[kind]["pins"], "sub"]
    symbol, connect = WIRING.get(name, (own, own))
    node = dict(zip(connect, inside))
    nodes = [node.get(pin, "port0") for pin in symbol]
    currents = [f"i{k}_{part}" for k in range(ports) for part in ("re", "im")]

    deck = [f"{name} against its numpy twin", f".include {ROOT / 'spice' / 'coil.spice'}", f".include {models}"]
    deck += [f"vport{k} port{k} 0 dc 0 ac {int(k == 0)}" for k in range(ports)]
    deck += [f"xdut {' '.join(nodes)} {name}_windings", ".control", "set wr_singlescale", "set wr_vecnames"]
    for drive in range(ports):
        if drive:
            deck += [f"alter vport{drive - 1} acmag=0", f"alter vport{drive} acmag=1"]
        deck.append("ac lin 60 1g 60g")
        deck += [f"let i{k}_re = -real(i(vport{k}))\nlet i{k}_im = -imag(i(vport{k}))" for k in range(ports)]
        deck.append(f"wrdata {name}_{drive}.txt {' '.join(currents)}")
    deck += [".endc", ".end"]
    (folder / f"{name}.cir").write_text("\n".join(deck) + "\n")

    done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    y = np.empty((FREQUENCY.size, ports, ports), complex)
    for drive in range(ports):
        table = read_table(folder / f"{name}_{drive}.txt", ("frequency", *currents))
        assert np.allclose(table["frequency"], FREQUENCY)
        for k in range(ports):
            y[:, k, drive] = table[f"i{k}_re"] + 1j * table[f"i{k}_im"]
    return y


def test_spice_matches_twin(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    structures = {name: {"kind": kind, "params": emfit.complete(kind, pins, values), "digest": "0", "error": 0.0}
                  for name, (kind, values, pins) in STRUCTURES.items()}
    for name, (symbol, connect) in WIRING.items():
        structures[name].update(pins=symbol, connect=connect)
    models = tmp_path / "models.spice"
    emfit.write_models(models, structures, ["em run none"])

    for name, (kind, values, pins) in STRUCTURES.items():
        twin = emfit.admittance(kind, values, FREQUENCY, pins)
        spice = spice_admittance(tmp_path, name, models)
        relative = np.abs(spice - twin).max(axis=(1, 2)) / np.abs(twin).max(axis=(1, 2))
        assert relative.max() < 1e-3, name


def test_read_em_accepts_a_clean_file(tmp_path):
    network = emfit.read_em(touchstone(tmp_path, "balun"), 4)
    assert network.nports == 4 and network.f.size == 60


@pytest.mark.parametrize("mend", [
    lambda lines: lines[:-12],
    lambda lines: with_token(lines, 20, 3, "0.1x7"),
    lambda lines: with_token(lines, 20, 2, None),
    lambda lines: with_token(lines, 20, 2, "nan"),
], ids=["truncated", "text", "column", "nan"])
def test_read_em_refuses_damage(tmp_path, mend):
    for name in ("coil", "interstage"):
        with pytest.raises(ValueError):
            emfit.read_em(damaged(tmp_path, name, mend), port_count(name))


def test_read_em_refuses_wrong_setup(tmp_path):
    path = touchstone(tmp_path, "coil")
    with pytest.raises(ValueError, match="ports"):
        emfit.read_em(path, 3)
    with pytest.raises(ValueError, match="frequencies"):
        emfit.read_em(path, 2, stop=61e9)
    with pytest.raises(ValueError, match="no such file"):
        emfit.read_em(tmp_path / "missing.s2p", 2)

    network = emfit.read_em(path, 2)
    network.s = network.s * 1.5
    network.write_touchstone(str(tmp_path / "gain.s2p"))
    with pytest.raises(ValueError, match="passive"):
        emfit.read_em(tmp_path / "gain.s2p", 2)


def test_digests_round_trip(tmp_path):
    structures = {
        "interstage": {"kind": "em_xfmr", "params": emfit.complete("em_xfmr", STRUCTURES["interstage"][2], XFMR),
                       "digest": "3f2a9c", "error": 0.012},
        "emitter": {"kind": "em_coil", "params": COIL, "digest": "b71e04", "error": 0.004},
        "interstage2": {"kind": "em_tap", "params": TAP, "digest": "5d0c11", "error": 0.009,
                        "pins": WIRING["tap"][0], "connect": WIRING["tap"][1]},
    }
    path = tmp_path / "windings.spice"
    emfit.write_models(path, structures, ["em run palace 1 to 60 GHz", "commit 0123abc"])
    assert emfit.read_digests(path) == {"interstage": "3f2a9c", "emitter": "b71e04", "interstage2": "5d0c11"}

    text = path.read_text()
    assert "make em" in text and "* commit 0123abc" in text
    assert "* largest fit error 0.012" in text
    assert ".subckt emitter_windings p n sub\nxwindings p n sub em_coil\n" in text
    assert ".subckt interstage_windings p1 n1 p2 n2 sub\nxwindings p1 n1 p2 n2 sub em_xfmr\n" in text
    assert ".subckt interstage2_windings p1 n1 p2 n2 sub\nxwindings p1 n1 n2 sub em_tap\n" in text

    path.write_text(text.replace("* geometry emitter b71e04\n", ""))
    with pytest.raises(ValueError, match="emitter"):
        emfit.read_digests(path)
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("* geometry")))
    with pytest.raises(ValueError):
        emfit.read_digests(path)
    with pytest.raises(ValueError):
        emfit.read_digests(tmp_path / "missing.spice")


def test_write_models_refuses_bad_wiring(tmp_path):
    def structure(**wiring):
        return {"tap": {"kind": "em_tap", "params": TAP, "digest": "0", "error": 0.0, **wiring}}

    symbol = WIRING["tap"][0]
    for wiring in ({"pins": symbol, "connect": ["p1", "n1", "sub"]},
                   {"pins": symbol, "connect": ["p1", "n1", "x2", "sub"]},
                   {"pins": ["p1", "n1", "n1", "sub"], "connect": ["p1", "n1", "n1", "sub"]},
                   {"connect": ["p1", "n1", "n2", "sub"]}):
        with pytest.raises(ValueError):
            emfit.write_models(tmp_path / "windings.spice", structure(**wiring), [])
