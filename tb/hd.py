"""hd bench: the block simulations at the corner give the model its parameters, then 500 model dies,
each drawn with the kit's mismatch statistics at a fixed seed, trimmed by the search of trim_fsm and
read once on every pair, both at the run's own supply and temperature.

hd_mean_pct is the mean Hamming distance over every two dies; the bias of a pair is its fraction of
ones over the dies, so a bias of the structure shows.
"""

import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402
import spice  # noqa: E402

PAIRS = 32
LINE = re.compile(r"(?m)^die\s+(\d+)\s+code\s+(\d+)\s+vos_mv\s+(\S+)\s+vrep_mv\s+(\S+)\s+response\s+([01]{32})\s*$")


class HdFailed(ValueError):
    pass


def parse(text, dies):
    """[(code, response as an int)] of every die, in order."""
    return [(int(code), int(response, 2)) for code, _, _, response in model_params.die_lines(LINE, text, dies)]


def distances(responses):
    """Hamming distance in percent of every two responses."""
    values = []
    for first in range(len(responses)):
        for second in range(first + 1, len(responses)):
            values.append(100.0 * bin(responses[first] ^ responses[second]).count("1") / PAIRS)
    if not values:
        raise HdFailed("fewer than two dies")
    return values


def bias(responses):
    """Fraction of ones of each pair over the dies, in percent; bit k of a response is pair k."""
    return [100.0 * sum(response >> pair & 1 for response in responses) / len(responses) for pair in range(PAIRS)]


def main():
    run = spice.conditions()
    params = model_params.write(run["vdd"], run["temp"], decisions=True)
    text = model_params.run_model("hd_tb", [f"+params={params}", f"+dies={model_params.DIES}", f"+seed={model_params.SEED}"])
    dies = parse(text, model_params.DIES)
    codes = [code for code, _ in dies]
    responses = [response for _, response in dies]
    values = distances(responses)
    ones = bias(responses)
    print("bias_pct " + " ".join(f"{value:.1f}" for value in ones))
    print(f"hd_mean_pct = {statistics.fmean(values):.3f}")
    print(f"hd_sigma_pct = {statistics.pstdev(values):.3f}")
    print(f"bias_min_pct = {min(ones):.2f}")
    print(f"bias_max_pct = {max(ones):.2f}")
    print(f"ones_pct = {statistics.fmean(ones):.2f}")
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, model_params.ModelFailed, HdFailed) as failure:
        print(f"hd: {failure}", file=sys.stderr)
        sys.exit(1)
