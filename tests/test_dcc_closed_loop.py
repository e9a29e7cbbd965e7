import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import dcc
import dcc_closed_loop
from tx16 import built


class StandIn:
    """Decisions of a line through zero at code 40.3 with the trim searches' ends recorded."""

    def __init__(self):
        self.ends = []
        self.phase = ""
        self.phases = []

    def trim_ended(self, trim):
        self.ends.append(trim)

    def __call__(self, code, trim, cal_short):
        self.phases.append(self.phase)
        if cal_short:
            return trim > 0
        return code - 40.3 + 0.1 * trim > 0


def test_the_logic_runs_on_the_stand_in_with_each_trim_search_ended(tmp_path):
    stand_in = StandIn()
    found = dcc.Logic(built.dcc(), tmp_path).run(dcc_closed_loop.transistor_answer(stand_in))
    assert (found.first_trim, found.trim) == (1, 1)
    assert set(found.codes[-4:]) == {40, 41}
    assert set(stand_in.ends) == {1}
    assert stand_in.phases[0] == "trim" and "dcc" in stand_in.phases
