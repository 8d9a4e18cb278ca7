import numpy
import pytest

from nemprim.benches import slice as bench
from nemprim.benches.slice import Slice

from conftest import corner_header


@pytest.fixture(scope="module")
def fast(tmp_path_factory, composed_slice):
    # the boost drive's edge is fastest at ff, where the vddh_peak row is named
    folder = tmp_path_factory.mktemp("fast")
    return Slice(corner_header(folder, "ff", "bcs", -40), composed_slice, folder, 0.9)


def test_vddh_peak_before_the_word_line_counts(fast):
    write = fast.transient(1, fast.vwl, "detector", until="cycle")
    time = fast.session.vector("time")
    vddh = fast.session.vector(fast.layout.probes["vddh"])
    peak = int(numpy.argmax(vddh))
    assert time[peak] < fast.at(fast.timing.wordline_on) * 1e-9
    assert write.vddh_peak_v == pytest.approx(vddh[peak], abs=1e-6)
    assert write.vddh_peak_v > numpy.interp(fast.at(fast.timing.wordline_on) * 1e-9, time, vddh) + 0.002


def test_vddh_peak_at_the_bench_step_against_a_fine_step(fast):
    # At the bench's step the trapezoidal rule rings on the fast boost edge and overstates the peak,
    # which is on the safe side of the row's maximum. A tenth of the step settles it.
    coarse = fast.transient(1, fast.vwl, "detector", until="cycle").vddh_peak_v
    fast._apply(1, fast.vwl, "detector", 0.0)
    fine_step = bench.MAXIMUM_STEP_PS / 10
    stop = fast.at(fast.timing.wordline_on + 0.3)
    waves, _, _ = fast._run("fine boost", f"tran {fine_step / 2}p {stop}n 0 {fine_step}p")
    fine = float(max(waves["vddh"]))
    assert 0.3 < fine - 0.9 < 0.7
    assert 0.0 <= coarse - fine < 0.015
