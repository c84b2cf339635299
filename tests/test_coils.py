import json
import os
import pathlib
import re
import shutil
import subprocess

import pytest

from luaten import emfit

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "coils.py"
FITTED = ROOT / "spice" / "coil_em.spice"


def draw(folder, script=SCRIPT):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
    done = subprocess.run(["klayout", "-zz", "-n", "sg13g2", "-rd", f"out={folder}", "-r", str(script)],
                          capture_output=True, text=True, env=dict(os.environ, KLAYOUT_PATH=kit))
    assert done.returncode == 0, done.stdout + done.stderr
    return {record["name"]: record["digest"] for record in (json.loads(path.read_text()) for path in folder.glob("*.json"))}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("coils"))


# the fitted models must come from an em run of what the script draws now
def test_fit_belongs_to_drawing(drawn):
    fitted = emfit.read_digests(FITTED)
    assert sorted(fitted) == sorted(drawn)
    stale = [name for name in drawn if fitted[name] != drawn[name]]
    assert not stale, f"drawn geometry changed since the em run of {', '.join(stale)}: run make em"


def test_digest_sees_a_wider_coil(drawn, tmp_path):
    script = SCRIPT.read_text()
    wider = re.sub(r"match_out\((\d+)", lambda found: f"match_out({int(found.group(1)) + 1}", script)
    assert wider != script
    (tmp_path / "coils.py").write_text(wider)
    changed = draw(tmp_path / "out", tmp_path / "coils.py")
    assert changed["match_out"] != drawn["match_out"]
    assert changed["interstage"] == drawn["interstage"]
