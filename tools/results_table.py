"""Write the README's table of results from the specification table of the last sign-off run.

Usage: python3 tools/results_table.py [build/signoff/sawgrass]
The run's folder holds spec/table.md and report.json, which signoff writes; the table is copied
between the README's results markers with a line naming the run that made it.
"""

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
START = "<!-- results: written by tools/results_table.py from signoff's spec/table.md; do not edit by hand -->"
END = "<!-- end results -->"


def main(argv):
    run = Path(argv[0]) if argv else ROOT / "build" / "signoff" / "sawgrass"
    table = (run / "spec" / "table.md").read_text().strip()
    report = json.loads((run / "report.json").read_text())
    if not table.startswith("| Row |"):
        raise SystemExit(f"{run}/spec/table.md does not start with the table's header")
    # the commit of the tree that the run was made in, which may be a clean clone
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=run, capture_output=True, text=True).stdout.strip()
    stamp = (run / "report.json").stat().st_mtime
    when = subprocess.run(["date", "-u", "-d", f"@{stamp:.0f}", "+%Y-%m-%d %H:%M UTC"], capture_output=True, text=True).stdout.strip()
    source = (f"From `signoff run signoff/sawgrass.toml` at commit {commit or 'unknown'}, {when}: "
              f"verdict SIGNOFF {report['verdict']}.")
    readme = ROOT / "README.md"
    text = readme.read_text()
    if START not in text or END not in text:
        raise SystemExit("README.md has lost its results markers")
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(f"{head}{START}\n{source}\n\n{table}\n{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
