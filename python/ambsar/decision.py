"""The comparator's decision on the analog core with forced DAC codes: its flip point and resolution time.

The logic is replaced by bench sources with the bridge's edges, so each trial is one short transient: two
clocks of track, then one or two decision cycles at the codes given.
"""
from . import LSB
from .ngspice import Session, SimulationError

TRACK = 2
EDGE = 0.5e-9


class Decisions:
    def __init__(self, root, env):
        self.env = env
        self.period = 1 / env["fclk"]
        self.vddd = env["vddd"]
        deck = env["folder"] / "decision.sp"
        deck.write_text(self._deck(root))
        self.session = Session(str(deck), env["folder"] / "decision.log")
        self.session.command("save v(cmp) v(xcore.x)")

    def _deck(self, root):
        bits = "\n".join(f"vb{k} b{k}l 0 0" for k in range(8))
        return f"""ambsar decision bench
.include {self.env['header']}
.include {self.env['netlist']}
.include {root / 'spice' / 'ambsar.spice'}
* noopiter: each trial's operating point fails its direct iteration and converges by gmin stepping; the same
* transient from the same point, in a seventh fewer iterations for the point
.option klu noopiter
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
iref vdda iref 2u
rref vdda iref 1g
cref iref 0 1p
iin iin 0 0
rin iin 0 20meg
cin iin 0 0.5p
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {{vddd}}
vtrk trkl 0 0
vrst rstl 0 0
{bits}
xcore vdda vddd 0 iin iref trim0 trim1 trim2 trim3 trim4 trkl rstl b0l b1l b2l b3l b4l b5l b6l b7l cmp ambsar_core
ccmp cmp 0 5f
.end
"""

    def _pwl(self, source, points):
        values = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
        self.session.command(f"alter @{source}[pwl] = [ {values} ]")

    def trial(self, current, codes):
        """Tracks current for two clocks, then one decision cycle per code; returns, for the last cycle, the
        cmp level at its end and the times at which cmp last crossed 30 % and 70 % of vddd."""
        t = self.period
        hold = TRACK * t
        end = hold + len(codes) * t
        high = self.vddd
        self._pwl("vtrk", [(0, high), (hold, high), (hold + EDGE, 0), (end + t, 0)])
        reset = [(0, high)]
        for cycle in range(len(codes)):
            start = hold + cycle * t
            reset += [(start + t / 2, high), (start + t / 2 + EDGE, 0), (start + t, 0), (start + t + EDGE, high)]
        self._pwl("vrst", reset + [(end + t, high)])
        for k in range(8):
            points = [(0, 0)]
            level = 0.0
            for cycle, code in enumerate(codes):
                new = high if code >> k & 1 else 0.0
                start = hold + cycle * t
                points += [(start, level), (start + EDGE, new)]
                level = new
            self._pwl(f"vb{k}", points + [(end + t, level)])
        self.session.command(f"alter iin dc={current:.6e}")
        # steps of at most a hundredth of a clock: the decision's edge is found by the step control, and the
        # tracking clocks before it need no finer grid
        self.session.command(f"tran {t / 500:.4e} {end:.6e} 0 {t / 100:.4e}")
        release = end - t / 2 + EDGE / 2
        level = self.session.measure(f"find v(cmp) at={end - 1e-9:.6e}")
        return release, level

    def decide(self, current, codes):
        """1 or 0 from the last cycle, or None where cmp ends between the bridge's thresholds."""
        _, level = self.trial(current, codes)
        if level >= 0.7 * self.vddd:
            return 1
        if level <= 0.3 * self.vddd:
            return 0
        return None

    def resolve(self, current, codes, expected):
        """Time from reset release until cmp passes the bridge's threshold for the expected answer and stays;
        None for a wrong or missing decision."""
        release, level = self.trial(current, codes)
        threshold = (0.7 if expected else 0.3) * self.vddd
        if (level < threshold) if expected else (level > threshold):
            return None
        edge = "rise" if expected else "fall"
        try:
            crossing = self.session.measure(f"when v(cmp)={threshold:.4f} {edge}=last from={release:.6e}")
        except SimulationError:
            return 0.0 if ((level >= threshold) if expected else (level <= threshold)) else None
        return max(0.0, crossing - release)

    def close(self):
        self.session.close()


def flip_point(decisions, code, steps, span=4 * LSB):
    """Input current at which the first decision at this code turns to 1, by bisection about (code + 0.5) LSB.

    The decision is taken to turn from 0 to 1 once as the input rises, so an end of the span is tried only where
    every step went the other way: a step that decided 0 already shows that the low end does, and one that decided
    1 that the high end does. Each trial is a transient of its own, so the order of the trials moves no answer."""
    low = (code + 0.5) * LSB - span
    high = (code + 0.5) * LSB + span
    below, above = low, high
    found = None
    for _ in range(steps):
        middle = 0.5 * (below + above)
        answer = decisions.decide(middle, [code])
        # an input so near the flip point that the comparator has not decided within its half clock is the
        # flip point, to within the comparator's own resolution
        if answer is None:
            found = middle
            break
        if answer:
            above = middle
        else:
            below = middle
    if (below == low and decisions.decide(low, [code]) != 0) or (
            above == high and decisions.decide(high, [code]) != 1):
        raise SimulationError(f"flip point of code {code} lies outside {low:.4e}..{high:.4e} A")
    return 0.5 * (below + above) if found is None else found
