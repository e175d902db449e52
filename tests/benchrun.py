"""Run a bench deck outside signoff, with a stand-in for the macro, for the benches' own tests."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def figures(text):
    """{name: [values]} of every 'name = number' line, as signoff reads them."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\b", text):
        found.setdefault(name.lower(), []).append(float(value))
    return found


def run(deck, stand_in, temp=27, vdd=1.2, post=None, params=None):
    """Run benches/DECK with tests/cases/STAND_IN in place of the macro; return (figures, log).

    params {name: value} replaces the values of the deck's own .param lines."""
    folder = Path(tempfile.mkdtemp(prefix="bench_"))
    try:
        text = (ROOT / "benches" / deck).read_text()
        text, count = re.subn(r"(?m)^\.include \.\./circuits/kitemirror\.spice$", f".include {ROOT / 'tests' / 'cases' / stand_in}", text)
        if count != 1:
            raise RuntimeError(f"{deck} does not include the macro exactly once")
        text = text.replace(".include fixture.spice", f".include {ROOT / 'benches' / 'fixture.spice'}")
        text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
        for name, value in (params or {}).items():
            text, count = re.subn(rf"(?m)^(\.param\b.*\s){name}=\S+", rf"\g<1>{name}={value}", text)
            if count != 1:
                raise RuntimeError(f"{deck} does not set .param {name} exactly once")
        header = "\n".join([".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
                            ".option reltol=1e-4 method=gear", f".temp {temp}"])
        title, _, body = text.partition("\n")
        (folder / "deck.sp").write_text(f"{title}\n{header}\n{body}")
        (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text() + "\nset num_threads=1\n")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder)})
        log = done.stdout + done.stderr
        if done.returncode != 0 or re.search(r"(?m)^(Error|.*failed!)", log):
            raise RuntimeError(f"ngspice failed on {deck}:\n{log[-2000:]}")
        if post:
            extra = subprocess.run(["python3", str(ROOT / "benches" / post)], cwd=ROOT, capture_output=True, text=True,
                                   env=os.environ | {"SIGNOFF_DIR": str(folder)})
            if extra.returncode != 0:
                raise RuntimeError(f"{post} failed:\n{extra.stdout}{extra.stderr}")
            log += extra.stdout
        return figures(log), log
    finally:
        shutil.rmtree(folder, ignore_errors=True)
