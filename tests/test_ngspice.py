import pytest

from sumtra import ngspice


def test_figures_in_print_order():
    text = "Doing analysis\nvref_code = 1.19\nvref_code = 1.20\nother = 3\n"
    assert ngspice.parse_figures(text, ["vref_code"]) == {"vref_code": [1.19, 1.20]}


def test_missing_figure_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse_figures("vref_code = 1.2\n", ["vref_code", "vref_temp"])


@pytest.mark.parametrize("line", ["vref_27 = 1.2abc", "vref_27 = nan", "vref_27 = inf"])
def test_garbled_figure_fails(line):
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse_figures(line + "\n", ["vref_27"])
