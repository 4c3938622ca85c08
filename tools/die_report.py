"""The main job's report: each die's trim code, mask and response from the chip bench's run folders.

With --watch PID it first prints, every 30 s while that process runs, how far each die's whole-circuit
transient has gone (the host's lines so far: the code after the trim, 64 enrolment reads, 32 reads).
A die whose bench did not print its figures is reported as failed, with the end of its log.
"""

import argparse
import os
import re
import sys
import time
from pathlib import Path

STEPS = 1 + 64 + 32


def progress(folder):
    logs = sorted(Path(folder).glob("*/chip.log"))
    parts = []
    for log in logs:
        text = log.read_text(errors="replace")
        done = len(re.findall(r"(?m)^host (code|plus|minus|read) ", text))
        parts.append(f"{log.parent.name}: {done}/{STEPS}")
    return ", ".join(parts) or "starting"


def alive(pid):
    try:
        os.kill(pid, 0)
    except OSError:
        return False
    return True


def report(folder):
    runs = sorted(Path(folder).glob("*/command.log"))
    if not runs:
        print(f"die: no chip runs in {folder}", file=sys.stderr)
        return 1
    status = 0
    for log in runs:
        text = log.read_text(errors="replace")
        values = dict(re.findall(r"(?m)^(code|code_ref|errors|guard_band) = (\S+)$", text))
        words = dict(re.findall(r"(?m)^(mask|response) ([01]{32})$", text))
        if len(values) < 4 or len(words) < 2:
            tail = " | ".join(text.strip().splitlines()[-3:])
            print(f"{log.parent.name}: failed ({tail})")
            status = 1
            continue
        print(f"{log.parent.name}: code {values['code']} (combined benches {values['code_ref']}), "
              f"errors {values['errors']}, guard band {values['guard_band']}")
        timing = dict(re.findall(r"(?m)^(t_tgb_clkd_ns|t_ch_clkd_ns) = (\S+)$", text))
        if len(timing) == 2:
            print(f"  least time to the latch's fire: from tgb {timing['t_tgb_clkd_ns']} ns, "
                  f"from the selected CH line {timing['t_ch_clkd_ns']} ns")
        print(f"  mask     {words['mask']}")
        print(f"  response {words['response']}")
    return status


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the chip bench's folder of runs, e.g. build/die/spec/chip")
    parser.add_argument("--watch", type=int, help="print progress while this process runs")
    args = parser.parse_args()
    if args.watch:
        while alive(args.watch):
            print(f"transient: {progress(args.folder)}", flush=True)
            time.sleep(30)
    return report(args.folder)


if __name__ == "__main__":
    sys.exit(main())
