"""Agree bench: the same die through the array deck and through the model, V1 - V2 of every pair.

The array deck reads the die at the run's condition and prints the parameters that ngspice drew for
each cell device (delvto, factuo, w, l); the model takes those and its block simulations at the same
condition (tb/model_params.py). ratio is the worst over pairs of |dV(model) - dV(transistors)| over
the larger of 2 mV and 10 % of |dV(transistors)|.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import die  # noqa: E402
import model_params  # noqa: E402
import spice  # noqa: E402

# model cell index: a0..a31, b0..b31, then the two replica stacks
CELLS = [f"xa{k}" for k in range(die.PAIRS)] + [f"xb{k}" for k in range(die.PAIRS)] + ["xr1", "xr2"]
FLOOR = 2e-3
SHARE = 0.1
DEVICE = re.compile(rf"(?m)^\s*device\s+(\d+)\s+(\d)\s+({spice.NUMBER})\s+({spice.NUMBER})\s+({spice.NUMBER})\s+({spice.NUMBER})\s*$")
MODEL = re.compile(rf"(?m)^model\s+(\d+)\s+(\S+)\s+(\S+)\s*$")


class AgreeFailed(ValueError):
    pass


def device_lines():
    """Control lines that print every cell device's drawn parameters."""
    lines = []
    for index, cell in enumerate(CELLS):
        for side, device in enumerate(("xm1", "xm2")):
            name = f"@n.xarray.{cell}.{device}.nsg13_lv_nmos"
            lines += [f"let d0 = {name}[delvto]", f"let d1 = {name}[factuo]", f"let d2 = {name}[w]", f"let d3 = {name}[l]",
                      f"echo device {index} {side} $&d0 $&d1 $&d2 $&d3"]
    return lines


def parse_devices(text):
    found = {}
    for cell, side, *values in DEVICE.findall(text):
        found[(int(cell), int(side))] = [float(value) for value in values]
    if len(found) != 2 * len(CELLS):
        raise AgreeFailed(f"{len(found)} device lines, expected {2 * len(CELLS)}")
    return found


def parse_model(text):
    found = {}
    for pair, one, two in MODEL.findall(text):
        try:
            found[int(pair)] = (float(one), float(two))
        except ValueError:
            raise AgreeFailed(f"garbled model line for pair {pair}: {one} {two}") from None
    if sorted(found) != list(range(die.PAIRS)):
        raise AgreeFailed(f"model gave {len(found)} pairs, expected {die.PAIRS}")
    return found


def ratio(transistors, model):
    """(worst ratio, its pair) over pairs of |dV(model) - dV(transistors)| / max(2 mV, 10 % |dV(transistors)|)."""
    if sorted(transistors) != sorted(model) or not transistors:
        raise AgreeFailed("the model and the transistors read different pairs")
    worst = max(transistors, key=lambda pair: (abs(model[pair] - transistors[pair]) / max(FLOOR, SHARE * abs(transistors[pair])), -pair))
    return abs(model[worst] - transistors[worst]) / max(FLOOR, SHARE * abs(transistors[worst])), worst


def main():
    run = spice.conditions()
    condition = [(run["vdd"], run["temp"])]
    params = model_params.write(*condition[0], decisions=False)

    deck = die.array_deck(condition)
    deck = deck.replace("\n.endc\n", "\n" + "\n".join(device_lines()) + "\n.endc\n")
    found, text = spice.run("array", deck, "agree: the die through the array deck")
    reads, replicas = die.parse_reads(text, condition)
    devices = parse_devices(text)
    path = spice.folder() / "devices.txt"
    path.write_text("".join(f"device {cell} {side} " + " ".join(f"{value:.9e}" for value in values) + "\n"
                            for (cell, side), values in sorted(devices.items())))

    text = model_params.run_model("agree_tb", [f"+params={params}", f"+devices={path}"])
    model = parse_model(text)
    replica_model = re.search(rf"(?m)^model_replica\s+({spice.NUMBER})\s*$", text)
    if not replica_model:
        raise AgreeFailed("the model printed no replica level")
    transistors = {pair: reads[0][pair][0] for pair in range(die.PAIRS)}
    differences = {pair: model[pair][0] - model[pair][1] for pair in range(die.PAIRS)}
    for pair in range(die.PAIRS):
        dv, cm = reads[0][pair]
        print(f"pair {pair}: transistors {dv * 1e3:8.3f} mV (cm {cm * 1e3:.1f}), model {differences[pair] * 1e3:8.3f} mV "
              f"(cm {(model[pair][0] + model[pair][1]) * 500:.1f})")
    worst, pair = ratio(transistors, differences)
    common = max(abs((model[k][0] + model[k][1]) / 2 - reads[0][k][1]) for k in range(die.PAIRS))
    print(f"ratio = {worst:.4f}")
    print(f"worst_pair = {pair}")
    print(f"worst_error_mv = {(differences[pair] - transistors[pair]) * 1e3:.4f}")
    print(f"cm_error_mv = {common * 1e3:.3f}")
    print(f"replica_error_mv = {(float(replica_model.group(1)) - replicas[0]) * 1e3:.3f}")
    print(f"sig_cell = {found['sig_cell']:.6f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, die.DieFailed, model_params.ModelFailed, AgreeFailed) as failure:
        print(f"agree: {failure}", file=sys.stderr)
        sys.exit(1)
