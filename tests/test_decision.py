import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import decision  # noqa: E402
import latch  # noqa: E402


def test_timed_decision_measures_from_clkd_only_outputs_that_got_there():
    script = decision.Script(1.32, window=decision.WINDOW)
    script.timed("above", 0.65, "above")
    text = script.text()
    assert f"tran {latch.STEP} {latch.LEAD + decision.WINDOW:.4e} 0 {latch.LONGEST}" in text
    for output in ("outp", "outn"):
        # a measure that cannot find its crossing is an ngspice error, so each is guarded
        guard = f"if vecmax(v({output})) > 0.6600\nmeas tran t{output} when v({output})=0.6600 rise=1 from=$&tclkd"
        assert guard in text
    assert "echo timed above $&above $&decision $&tout $&tclkd" in text


def test_timed_lines_parse():
    found = decision.TIMED.findall("timed above 0.00371 1.084 1.55e-08 2.23e-09\ntimed below -0.0003 -1.0 1.58e-08 2.23e-09\n")
    assert [name for name, *_ in found] == ["above", "below"]
