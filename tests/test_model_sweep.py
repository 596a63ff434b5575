from benches import model_sweep


def sweep(decisions, step=10.0):
    return [(number * step, decision, 0.0) for number, decision in enumerate(decisions)]


def test_detection_edge_known_answer():
    assert model_sweep.detection_edge(sweep([0, 0, 0, 1, 1, 1])) == (30.0, True)


def test_detection_edge_gap_above_the_edge():
    assert model_sweep.detection_edge(sweep([0, 1, 0, 1, 1])) == (10.0, False)


def test_detection_edge_in_either_order():
    ordered = sweep([0, 0, 1, 1])
    assert model_sweep.detection_edge(list(reversed(ordered))) == model_sweep.detection_edge(ordered)


def test_detection_never_asserted():
    assert model_sweep.detection_edge(sweep([0, 0, 0])) == (None, True)
