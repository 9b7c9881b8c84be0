# ------------------------------------------------------------------------------------------------------------
# test_line_codes.py   Code timelines of the handover bench
# ------------------------------------------------------------------------------------------------------------
from common import line_codes, position


def test_changes_sweep_eight_phases():
    holds = [(p, 3) for p in range(40, 50)]
    events, periods = line_codes.timeline(holds, late=16, phases=8)
    times = sorted({at for name, line in events.items() for at, _ in line[1:]})
    assert [round(at % 1, 3) for at in times[:9]] == [0.0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875, 0.0]
    assert periods == 30


def test_one_phase_keeps_whole_periods():
    holds = [(p, 3) for p in range(40, 45)]
    events, _ = line_codes.timeline(holds, late=16)
    assert all(at == int(at) for line in events.values() for at, _ in line)


def test_search_steps_move_at_most_fifteen_units():
    schedule = line_codes.handover_schedule()
    for old, new in zip(schedule, schedule[1:]):
        assert abs(position.decode(old)[2] - position.decode(new)[2]) <= 15, (old, new)


def test_hold_ends_add_up_the_holds():
    schedule = [222, 223, 224, 225, 255, 256]
    assert line_codes.ends(schedule, hold=3, late=1, extra=4) == [3, 6, 13, 16, 19, 26]
