import settle


def test_lead_runs_100_cycles_past_the_settled_cycle():
    assert settle.settle_lead(251, 200) == 400
    assert settle.settle_lead(177, 200) == 300
    assert settle.settle_lead(300, 200) == 500


def test_lead_never_shortens():
    assert settle.settle_lead(30, 200) == 200


def test_lead_past_the_longest_is_refused():
    assert settle.settle_lead(420, 200) is None
    assert settle.settle_lead(420, 200, longest=700) == 600
