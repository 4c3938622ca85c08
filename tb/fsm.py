"""FSM bench: puf_ctrl and trim_fsm in Icarus around the model, whose parameters come from the block
simulations at the run's condition (tb/model_params.py)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import icarus  # noqa: E402
import model_params  # noqa: E402
import spice  # noqa: E402


def main():
    run = spice.conditions()
    params = model_params.write(run["vdd"], run["temp"], decisions=True)
    icarus.main(["fsm_tb", "failures", "+step_sign=1", f"+params={params}"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, model_params.ModelFailed) as failure:
        print(f"fsm_tb: {failure}", file=sys.stderr)
        sys.exit(1)
