"""The whole procedure on the model at one process corner, for make model-enrol: block simulations at
each supply and temperature of the grid, then 500 model dies trimmed (3-of-5 votes) and enrolled at
code +- 7 at 27 C and 1.2 V and read at the code over the grid. Prints each die and the corner's figures.
"""

import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402
import spice  # noqa: E402
from enrol import ENROL, GRID  # noqa: E402

PAIRS = 32
LINE = re.compile(r"(?m)^die\s+(\d+)\s+code\s+(\d+)\s+masked\s+(\d+)\s+flips\s+(\d+)\s+mask\s+([01]{32})\s+flipped\s+([01]{32})\s*$")


def parse(text, dies):
    """[(code, masked, flips)] of every die in order."""
    return [(int(code), int(masked), int(flips)) for code, masked, flips, _, _ in model_params.die_lines(LINE, text, dies)]


def main():
    paths = model_params.write_grid(GRID, decisions=True)
    plusargs = [f"+params{index}={path}" for index, path in enumerate(paths)]
    text = model_params.run_model("model_enrol_tb", plusargs + [f"+dies={model_params.DIES}", f"+seed={model_params.SEED}", f"+enrol={ENROL}"])
    dies = parse(text, model_params.DIES)
    masked = [100.0 * count / PAIRS for _, count, _ in dies]
    flips = [count for _, _, count in dies]
    codes = [code for code, _, _ in dies]
    print(text, end="")
    print(f"dies = {model_params.DIES}")
    print(f"flips_total = {sum(flips)}")
    print(f"dies_with_flips = {sum(1 for count in flips if count)}")
    print(f"flips_max = {max(flips)}")
    print(f"masked_mean_pct = {statistics.fmean(masked):.3f}")
    print(f"masked_max_pct = {max(masked):.2f}")
    print(f"dies_over_25pct = {sum(1 for value in masked if value > 25.0)}")
    print(f"dies_masked_whole = {sum(1 for value in masked if value >= 100.0)}")
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, model_params.ModelFailed) as failure:
        print(f"model_enrol: {failure}", file=sys.stderr)
        sys.exit(1)
