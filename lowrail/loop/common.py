"""Loop bench settings"""

import resource
import sys

import numpy as np

TARGET_HZ = 400e6
REF_HZ = 50e6
REF_PERIOD = 1 / REF_HZ
RING_PERIODS = 8
START_ERROR = 0.5e-9
REF_EDGE = 150e-12
TRIM = "100"
SANE_ERROR = 0.05
SANE_OFFSET = 0.03

# timeline, absolute from the start run
START_RUN = 0.1e-9
FIRST_REF = 5e-9
RESET_RELEASE = 2e-9
FREE_RUN = 120e-9
LEAD_CYCLES = 5
LEAD_READ_CYCLES = 2
FLOOR_CYCLES = 8
FB_LEAD = 3e-9
PUMP_LEAD = 1.5e-9
SETTLING_CYCLES = 44
MEASURED_CYCLES = 16
EXTENSION_CYCLES = 8
MAX_EXTENSIONS = 6

# settling and numerical limits
PLACEMENT_LIMIT = 1e-9
SETTLE_GROUP = 8
SETTLE_LIMIT = 2e-12
NUMERICAL_LIMIT = 1e-12

# detector inputs, where the phase error is judged
DETECTOR_REF = "xpfd.ref_retimed"
DETECTOR_FB = "fb_retimed"
FILTER_NODE = "v(xcore.xfilter.vc1)"


class Options:
    """Simulator options of one kind of run."""

    def __init__(self, name, reltol, max_step, bypass=1, solver="klu", method="trap", extra=""):
        self.name, self.reltol, self.max_step = name, reltol, max_step
        self.bypass, self.solver, self.method, self.extra = bypass, solver, method, extra
        self.line = " ".join(f"method={method} bypass={bypass} reltol={reltol:g} {solver} {extra}".split())

    def tightened(self):
        """The same options with half the step limit and bypass off, for a bound on their numerical error."""
        return Options(f"{self.name}, tightened", self.reltol, self.max_step / 2, bypass=0, solver=self.solver,
                       method=self.method, extra=self.extra)

    def __str__(self):
        return f"{self.line}, step limit {self.max_step * 1e12:g} ps"


# Every cycle with the pump on, the lead run and the floor run take a 10 ps step limit with bypass off. A noiseless
# free ring showed 2.6 to 3.1 ps rms of cycle-to-cycle error at 50 ps, and with the differential phase buffers 1.85 ps at 20 ps (0.22
# ps at 10 ps, ss_125C_1v71). With bypass on, the phase error with the pump on scattered by up to 15 ps from cycle to
# cycle and between two runs of the same cycles, and the floor at ff_n40C_1v89 read 1.04 ps. Only the free run, which
# the lead run continues, keeps the settling options.
SETTLING = Options("settling", 2e-3, 50e-12)
MEASURED = Options("measured", 2e-3, 10e-12, bypass=0)

# start runs, tried in turn until one needs no true gmin stepping
# Source stepping comes first, because gmin stepping ended in true gmin stepping at ff_n40C_1v89 on either solver.
STARTS = [Options("start", 1e-3, 50e-12, bypass=0, solver="", extra="gminsteps=0"),
          Options("start", 1e-3, 50e-12, bypass=0, solver=""),
          Options("start", 1e-3, 50e-12, bypass=0),
          Options("start", 2e-3, 50e-12, bypass=0, solver=""),
          Options("start", 1e-3, 50e-12, bypass=0, extra="gminsteps=0")]

# The behavioural runs keep bypass off, because with it on vctrl wandered by about 0.1 mV a cycle and moved the
# oscillator's edges by 5 ps. Their step limit sits off the 20 ps grid, because at exactly 20 ps a reference edge
# breakpoint stopped a run on a time step too small.
BEHAVIOURAL = Options("behavioural", 2e-3, 19.7e-12, bypass=0, solver="")
LOAD = Options("load", 2e-3, 20e-12, bypass=0)


class BenchError(RuntimeError):
    """A run that failed or a figure that could not be measured."""


class FalseStart(BenchError):
    """A run whose operating point came from true gmin stepping or left its preset."""


def say(text):
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def cpu_minutes():
    """CPU time of the bench's finished simulations."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def shifted(table, offset):
    """A table with its time moved to the bench's absolute time."""
    moved = dict(table)
    moved["time"] = table["time"] + offset
    return moved


def joined(tables):
    """Tables of runs that continue one another, as one; each run's first point repeats the last one's end."""
    names = list(tables[0])
    return {name: np.concatenate([tables[0][name]] + [table[name][1:] for table in tables[1:]]) for name in names}
