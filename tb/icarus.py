"""Compile and run one Icarus bench of the logic; print its figures; fail when it cannot run."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/trim_fsm.sv", "rtl/puf_ctrl.sv", "model/puf_model.sv"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$", re.M)


def main(arguments):
    if not arguments:
        sys.exit("usage: icarus.py BENCH [FIGURE] [+plusarg ...]")
    bench, rest = arguments[0], arguments[1:]
    wanted = [word for word in rest if not word.startswith("+")]
    plusargs = [word for word in rest if word.startswith("+")]
    where = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    where.mkdir(parents=True, exist_ok=True)
    image = where / f"{bench}.vvp"
    sources = [str(ROOT / name) for name in SOURCES] + [str(ROOT / "tb" / f"{bench}.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *sources], capture_output=True, text=True)
    (where / f"{bench}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        sys.stderr.write(built.stdout + built.stderr)
        sys.exit(f"{bench}: iverilog failed")
    # bounded by the bench's own watchdog count of cycles, not by wall-clock time
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=where, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (where / f"{bench}.log").write_text(text)
    print(text, end="")
    if done.returncode != 0 or re.search(r"^(FATAL|ERROR)\b|watchdog", text, re.M):
        sys.exit(f"{bench}: vvp failed (exit {done.returncode})")
    found = dict(FIGURE.findall(text))
    missing = [name for name in wanted if name not in found]
    if missing:
        sys.exit(f"{bench}: no value for {', '.join(missing)}")


if __name__ == "__main__":
    main(sys.argv[1:])
