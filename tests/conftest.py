from nodred import flow
from nodred.cases import ROOT

SAMPLES = ROOT / "tests" / "cases" / "liberty" / "nodred_clock_cells_{corner}.lib"


# the sink terminations of every test come from the committed samples of the clock-cell Liberty, which nodred
# characterise wrote, since make test runs before any library is built
def pytest_configure(config):
    flow.CLOCK_LIBRARY = SAMPLES
