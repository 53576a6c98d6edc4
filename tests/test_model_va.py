"""Verilog-A model against its equations."""

import numpy as np
import pytest

import make_model_case as case
from robdrv import modelfit, modelrun, spicerun

PARAMETERS = modelrun.Parameters(a1=case.A1, f_out=case.F_OUT, a3=case.A3, a5=case.A5, f_nl=case.F_NL)

DECK = """* robdrv model equations
.temp 27
{model}
vsrc src 0 dc 0 ac 1 sin(0 1m {frequency:.0f})
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
ac lin 1 {frequency:.0f} {frequency:.0f}
let gain_re = real(v(out) / v(in))
let gain_im = imag(v(out) / v(in))
echo "gain_re = $&gain_re"
echo "gain_im = $&gain_im"
echo "# input_v file" > tone_levels.txt
foreach level {levels}
  alter @vsrc[sin] = [ 0 $level {frequency:.0f} ]
  tran 2p {stop:.3e} 0 5p
  wrdata tone_{{$level}}.txt v(in) v(out)
  echo "$level tone_{{$level}}.txt" >> tone_levels.txt
end
.endc
.end
"""


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_va")
    osdi = modelrun.compile_model(folder / "osdi")
    levels = " ".join(f"{level:g}" for level in (0.005, 0.015, 0.03))
    deck = DECK.format(model=PARAMETERS.model_line(), frequency=case.FREQUENCY, levels=levels, stop=case.STOP)
    return folder, spicerun.run_deck(folder, deck, [osdi])


def test_small_signal_gain(run):
    _, figures = run
    gain = figures["gain_re"] + 1j * figures["gain_im"]
    assert gain == pytest.approx(modelfit.linear_gain(case.A1, case.F_OUT), rel=1e-6)


def test_tone_gain_follows_equations(run):
    folder, _ = run
    amplitude, gain = modelfit.tone_gains(folder / "tone_levels.txt", case.SETTLE, case.STOP)
    expected = modelfit.fundamental(amplitude, case.A1, case.F_OUT, case.A3, case.A5, case.F_NL)
    assert np.max(np.abs(gain / expected - 1)) < 2e-4
