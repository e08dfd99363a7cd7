"""The core model's parameters from block simulations at the run's corner and mismatch draw.

The DAC's bit currents come from the body of benches/dnl.sp, run as it stands with the unit mirror and the DAC
instantiated first, so that a draw gives both benches the same devices. That deck searches its trim word at 1.8 V
and 27 C, as the converter does, and measures at the run's supply and temperature. The track-and-hold and the
comparator run in a second deck, after a unit mirror of their own, on the summing node with the DAC's admittance
there: the hold's transfer and droop, the comparator's threshold and decision time, and the held noise.
"""
import math
import pathlib
import re
import subprocess

from . import LSB
from .converter import TRIM_TEMP
from .logvalues import number, read_values
from .ngspice import Session, SimulationError

ROOT = pathlib.Path(__file__).resolve().parents[2]

BITS = [f"i_b{x}" for x in range(8)]
DAC_FIGURES = BITS + ["i_zero", "i_fs", "trim_word", "itr_v", "dac_x_capacitance", "dac_x_conductance",
                      "dac_noise"]

TRACK = 2
DECISIONS = 8
FRAME = TRACK + DECISIONS
INPUT_EDGE = 5e-9
PHASE_EDGE = 1e-9
HOLD_DELAY = 1e-9
# the drivers open the gate switch 2.4 ns before the drain moves to x, and close it 2 ns after the drain
# returns to the input
GATE_LEAD = 2.4e-9
GATE_LAG = 2e-9
DAC_DELAY = 0.5e-9
DAC_EDGE = 2e-9
WIRE_X = 100e-15
WIRE_CMP = 10e-15
PHASES = ("smp", "smpn", "trk", "trkn", "hld", "hldn")

TRANSFER_INPUTS = [0.5, 85.5, 170.5, 255.5, 128.5]
COMPARATOR_INPUT = 128.5
# overdrives of the timing frame in LSB about the threshold, held from the cycle's rising edge as the dac's are
OVERDRIVES = [2.0, -2.0, 0.5, -0.5, 0.1, -0.1, 0.03, -0.03]
THRESHOLD_SPAN = 0.5
# the dac's current noise counts up to the comparator's integration bandwidth, 1 / (2 * T / 2) at 4 MHz, and
# down to the record's length; the held noise counts over the whole band, as it is sampled
NOISE_LOW = 100.0


def dac_deck(env, word=None):
    """benches/dnl.sp with the run's header and cells, followed by the DAC's admittance and current noise at x
    with every bit on; with word, also the full-scale current at that trim word. The deck gives itr at code 255,
    the state of the admittance and noise, from its own operating point there."""
    lines = (ROOT / "benches" / "dnl.sp").read_text().splitlines()
    if ".control" not in lines or ".endc" not in lines:
        raise SimulationError("benches/dnl.sp has no control section")
    start = lines.index(".control")
    end = lines.index(".endc")
    netlist = lines[1:start]
    control = lines[start + 1:end]
    period = 1 / env["fclk"]
    band = 1 / period
    extra = [
        "* every bit to x",
        "let j = 0",
        "while j < 8",
        "  alter vb$&j dc = vd",
        "  alter vn$&j dc = 0",
        "  let j = j + 1",
        "end",
        "print itr_v",
        "alter @vx[acmag] = 1",
        "ac lin 1 1meg 1meg",
        "let dac_x_capacitance = -imag(i(vx))/(2*pi*1e6)",
        "let dac_x_conductance = -real(i(vx))",
        "print dac_x_capacitance dac_x_conductance",
        f"noise v(sense) vx dec 10 {NOISE_LOW:g} {band:.6g}",
        "let dac_noise = onoise_total",
        "print dac_noise",
    ]
    if word is not None:
        extra += [f"* full scale at word {word}"]
        extra += [f"alter vt{bit} dc = {'vl' if word >> bit & 1 else '0'}" for bit in range(5)]
        extra += ["op", "let i_fs_word = -i(vx)", "print i_fs_word"]
    return "\n".join(
        ["ambsar model: the dac's bit currents as the dnl bench takes them, its admittance and noise at x",
         f".include {env['header']}", f".include {env['netlist']}"]
        + netlist
        + ["* the dac's current at x through 1 ohm, for .noise", "hsense sense 0 vx 1", ".control"]
        + control + extra + [".endc", ".end", ""])


def run_batch(deck, log):
    result = subprocess.run(["ngspice", "-b", str(deck)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, cwd=deck.parent)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"ngspice ended with {result.returncode} on {deck.name}")
    for line in result.stdout.splitlines():
        lowered = line.lower()
        if "error" in lowered or "fatal" in lowered or "no convergence" in lowered:
            raise SimulationError(f"{deck.name}: {line.strip()}")
    return result.stdout


ANALYSIS = re.compile(r"Doing analysis at TEMP = (\S+)")


def check_temperatures(text, temp):
    """The dac deck's analyses run at the trim temperature, then at the run's temperature to the end; at a run
    at the trim temperature every analysis does."""
    temps = [number("TEMP", word) for word in ANALYSIS.findall(text)]
    if not temps:
        raise SimulationError("the dac deck ran no analysis")
    if any(abs(t - TRIM_TEMP) > 1e-6 and abs(t - temp) > 1e-6 for t in temps):
        raise SimulationError(f"the dac deck ran at {sorted(set(temps))} C, not {TRIM_TEMP} and {temp} C")
    trims = [n for n, t in enumerate(temps) if abs(t - TRIM_TEMP) <= 1e-6]
    if not trims:
        raise SimulationError(f"the dac deck searched its word at {temps[0]} C, not {TRIM_TEMP} C")
    if abs(temp - TRIM_TEMP) > 1e-6 and trims[-1] == len(temps) - 1:
        raise SimulationError(f"the dac deck measured at {TRIM_TEMP} C, not {temp} C")


def dac(env, word=None):
    """Bit currents, zero and full-scale currents and the dnl bench's trim word; admittance and current noise
    at x with every bit on; with word, the full-scale current at that word."""
    folder = env["folder"]
    deck = folder / "model_dac.sp"
    deck.write_text(dac_deck(env, word))
    text = run_batch(deck, folder / "model_dac.log")
    check_temperatures(text, env["temp"])
    names = DAC_FIGURES + (["i_fs_word"] if word is not None else [])
    values = read_values(text, names)
    if values["dac_x_capacitance"] <= 0:
        raise SimulationError(f"the dac's capacitance at x is not positive: {values['dac_x_capacitance']}")
    return values


class Core:
    """Track-and-hold and comparator on the summing node, in frames of the converter's timing: two clocks of
    track, then eight decisions, each reset while the clock is high and integrating while it is low."""

    def __init__(self, env, dac_values):
        self.env = env
        self.period = 1 / env["fclk"]
        # the phases swing on vdda, as the drivers' level shifts give them; the logic reads cmp at vddd's levels
        self.vdda = env["vdd"]
        self.vddd = env["vddd"]
        folder = env["folder"]
        deck = folder / "model_core.sp"
        deck.write_text(self._deck(dac_values))
        self.session = Session(str(deck), folder / "model_core.log")
        self.inputs = []
        self.dac_points = [(0.0, 0.0)]

    def _deck(self, dac_values):
        word = int(dac_values["trim_word"])
        trims = "\n".join(f"vt{bit} trim{bit} 0 {{{'vddd' if word >> bit & 1 else 0}}}" for bit in range(5))
        capacitance = dac_values["dac_x_capacitance"]
        conductance = max(dac_values["dac_x_conductance"], 1e-12)
        phases = "\n".join(f"v{name} {name} 0 dc 0 pwl(0 0 1 0)" for name in PHASES)
        return f"""ambsar model: track-and-hold and comparator on the summing node
.include {self.env['header']}
.include {self.env['netlist']}
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
iref vdda iref 2u
rref vdda iref 1g
cref iref 0 1p
{trims}
xiunit vdda vddd 0 iref itr trim0 trim1 trim2 trim3 trim4 vbn vcasn ambsar_iunit
* itr held where the dac's input sat in the dnl deck
vitr itr 0 {dac_values['itr_v']:.6g}
iin iin 0 dc 0 pwl(0 0 1 0)
rin iin 0 20meg
cin iin 0 0.5p
xth vdda 0 iin held vbn vcasn smp smpn trk trkn hld hldn ambsar_th
vsense held x 0
xcmp vdda 0 x rst rstn cmp ambsar_cmp
* the dac at x: its current from a source, its admittance from the dnl deck, whose currents were taken with
* x held at half the supply
cdac x 0 {capacitance:.6g}
rdac x xdac {1 / conductance:.6g}
vdac xdac 0 {{0.5*vdd}}
idac x 0 dc 0 pwl(0 0 1 0)
cwx x 0 {WIRE_X:g}
ccmp cmp 0 {WIRE_CMP:g}
{phases}
vrst rsts 0 dc 0 pwl(0 0 1 0)
vrstn rstns 0 dc 0 pwl(0 0 1 0)
rrst rsts rst 200
rrstn rstns rstn 200
.end
"""

    # timeline
    def frame_start(self, frame):
        return frame * FRAME * self.period

    def hold_time(self, frame):
        return self.frame_start(frame) + TRACK * self.period + HOLD_DELAY

    def cycle_start(self, frame, decision):
        """Rising clock edge that starts decision 1..8: reset while high."""
        return self.frame_start(frame) + (TRACK + decision - 1) * self.period

    def release(self, frame, decision):
        return self.cycle_start(frame, decision) + self.period / 2

    def sample_time(self, frame, decision):
        return self.cycle_start(frame, decision) + self.period

    def _pwl(self, source, points, stop):
        """A source's waveform; its dc value, which an operating point takes, is the waveform's start."""
        values = " ".join(f"{t:.9e} {v:.6e}" for t, v in points + [(stop + 1e-6, points[-1][1])])
        self.session.command(f"alter @{source}[pwl] = [ {values} ]")
        self.session.command(f"alter {source} dc = {points[0][1]:.6e}")

    def steady(self, levels, current):
        """Static phases and input, for operating points and .noise."""
        for name, level in levels.items():
            self._pwl(f"v{name}", [(0.0, level * self.vdda)], 1.0)
        self._pwl("iin", [(0.0, current)], 1.0)

    def scalar(self, expression):
        """One value of an operating point."""
        output = self.session.command(f"print {expression}")
        for line in output.splitlines():
            if "=" in line:
                return number(expression, line.split("=", 1)[1].strip())
        raise SimulationError(f"no value for {expression}: {output.strip()!r}")

    def _digital(self, edges, start_level, stop):
        """PWL of a phase from (time, level) changes, with the drivers' edge."""
        points = [(0.0, start_level * self.vdda)]
        level = start_level
        for time, new in edges:
            points += [(time, level * self.vdda), (time + PHASE_EDGE, new * self.vdda)]
            level = new
        return points

    def start(self, inputs, stop):
        """Phases and input for the given frames; the dac source is set per decision later."""
        self.inputs = list(inputs)
        self.stop = stop
        frames = len(inputs)
        track_edges, sample_edges, reset_edges = [], [], []
        for frame in range(frames):
            hold = self.hold_time(frame)
            back = self.frame_start(frame + 1) + HOLD_DELAY
            track_edges += [(hold + GATE_LEAD, 0), (back, 1)]
            sample_edges += [(hold, 0), (back + GATE_LAG, 1)]
            for decision in range(1, DECISIONS + 1):
                reset_edges += [(self.release(frame, decision), 0), (self.sample_time(frame, decision), 1)]
        track = self._digital(track_edges, 1, stop)
        sample = self._digital(sample_edges, 1, stop)
        reset = self._digital(reset_edges, 1, stop)
        inverse = lambda points: [(t, self.vdda - v) for t, v in points]
        self._pwl("vtrk", track, stop)
        self._pwl("vtrkn", inverse(track), stop)
        self._pwl("vhld", inverse(track), stop)
        self._pwl("vhldn", track, stop)
        self._pwl("vsmp", sample, stop)
        self._pwl("vsmpn", inverse(sample), stop)
        self._pwl("vrst", reset, stop)
        self._pwl("vrstn", inverse(reset), stop)
        points = [(0.0, inputs[0])]
        for frame in range(1, frames):
            begin = self.frame_start(frame) + 10e-9
            points += [(begin, inputs[frame - 1]), (begin + INPUT_EDGE, inputs[frame])]
        self._pwl("iin", points, stop)
        self.dac_points = [(0.0, 0.0)]
        self._pwl("idac", self.dac_points, stop)
        self.session.command("save v(x) v(cmp) i(vsense)")

    def set_dac(self, frame, decision, current, send=True):
        """The dac's current for one decision, switched at the rising edge; back to zero for the next track. With
        send false, the waveform waits for send_dac, so that the decisions set before one run go in one alter."""
        edge = self.cycle_start(frame, decision) + DAC_DELAY
        level = self.dac_points[-1][1]
        self.dac_points += [(edge, level), (edge + DAC_EDGE, current)]
        if decision == DECISIONS:
            end = self.sample_time(frame, decision) + DAC_DELAY
            self.dac_points += [(end, current), (end + DAC_EDGE, 0.0)]
        if send:
            self.send_dac()

    def send_dac(self):
        self._pwl("idac", self.dac_points, self.stop)

    def run_to(self, time, first=False):
        self.session.run_to(time)
        if first:
            output = self.session.command(f"tran {self.period / 500:.4e} {self.stop:.6e} 0 {self.period / 50:.4e}")
            if f"TEMP = {float(self.env['temp']):.6f}" not in output:
                raise SimulationError(f"the transient did not run at {self.env['temp']} C")
        else:
            self.session.command("resume")

    def held(self, frame, decision):
        """Held current into x, late in the decision's reset, where x sits at the comparator's balance."""
        begin = self.cycle_start(frame, decision) + 0.6 * self.period / 2
        end = self.release(frame, decision) - 3e-9
        return self.session.measure(f"avg i(vsense) from={begin:.6e} to={end:.6e}")

    def level(self, time):
        return self.session.measure(f"find v(cmp) at={time:.6e}")

    def decision(self, frame, decision):
        """1 or 0 as the logic's input bridge reads cmp at the sampling edge, None between its thresholds."""
        value = self.level(self.sample_time(frame, decision) - 1e-9)
        if value >= 0.7 * self.vddd:
            return 1
        if value <= 0.3 * self.vddd:
            return 0
        return None

    def crossing(self, frame, decision, expected):
        """Time from release until cmp last crossed the bridge's threshold toward the expected answer; None
        where it ends on the wrong side or between the thresholds, or never crossed in the cycle."""
        if self.decision(frame, decision) != expected:
            return None
        threshold = (0.7 if expected else 0.3) * self.vddd
        edge = "rise" if expected else "fall"
        begin = self.cycle_start(frame, decision)
        sample = self.sample_time(frame, decision) - 1e-9
        try:
            crossed = self.session.measure(
                f"when v(cmp)={threshold:.4f} {edge}=last from={begin:.6e} to={sample:.6e}")
        except SimulationError:
            return None
        return crossed - self.release(frame, decision)

    def close(self):
        self.session.close()


def trials_for(current):
    """Trial codes of the eight decisions that an ideal register makes for this input, MSB first."""
    code = 0
    trials = []
    for bit in reversed(range(DECISIONS)):
        trial = code | 1 << bit
        trials.append(trial)
        if current >= trial * LSB:
            code = trial
    return trials


def fit_transfer(inputs, helds):
    """Least-squares held = offset + gain * iin + square * iin^2, with inputs in A; also the worst residual."""
    if len(inputs) < 3 or len(inputs) != len(helds):
        raise ValueError("the transfer needs three or more points")
    scale = max(abs(x) for x in inputs)
    xs = [x / scale for x in inputs]
    rows = [[1.0, x, x * x] for x in xs]
    normal = [[sum(r[i] * r[j] for r in rows) for j in range(3)] for i in range(3)]
    right = [sum(r[i] * h for r, h in zip(rows, helds)) for i in range(3)]
    offset, gain, square = _solve(normal, right)
    gain /= scale
    square /= scale * scale
    residual = max(abs(offset + gain * x + square * x * x - h) for x, h in zip(inputs, helds))
    return offset, gain, square, residual


def _solve(matrix, right):
    size = len(right)
    rows = [list(row) + [value] for row, value in zip(matrix, right)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise ValueError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(size):
            if r != column:
                factor = rows[r][column] / rows[column][column]
                rows[r] = [a - factor * b for a, b in zip(rows[r], rows[column])]
    return [rows[r][size] / rows[r][r] for r in range(size)]


def fit_decision_time(overdrives, times):
    """Least-squares time = delay + charge / |overdrive| over the resolved decisions of one sign; a charge that
    comes out negative is taken as none."""
    points = [(1 / abs(o), t) for o, t in zip(overdrives, times) if t is not None and o != 0]
    if len(points) < 2:
        raise ValueError("fewer than two resolved decisions to fit the decision time")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_t = sum(t for _, t in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread <= 0:
        raise ValueError("the decision-time fit needs two different overdrives")
    charge = sum((x - mean_x) * (t - mean_t) for x, t in points) / spread
    if charge < 0:
        # no slowing over the overdrives measured: the decision time is their mean
        return mean_t, 0.0
    return mean_t - charge * mean_x, charge


def threshold_from(decisions):
    """Net current halfway between the largest that gave 0 and the smallest that gave 1; pairs of (net,
    decision)."""
    zeros = [net for net, answer in decisions if answer == 0]
    ones = [net for net, answer in decisions if answer == 1]
    if not zeros or not ones:
        raise ValueError("the threshold was not bracketed")
    return 0.5 * (max(zeros) + min(ones))


def core(env, dac_values):
    """Track-and-hold transfer and droop, comparator threshold and decision times, and the held noise."""
    values = {}
    machine = Core(env, dac_values)
    try:
        values.update(held_noise(machine))
        values.update(core_transient(machine))
    finally:
        machine.close()
    return values


TRACKING = {"smp": 1, "smpn": 0, "trk": 1, "trkn": 0, "hld": 0, "hldn": 1, "rst": 1, "rstn": 0}


def held_noise(machine):
    """Gate noise in track at full scale from .noise, referred to the held current by the memory's gm."""
    gates = []
    for current in (255.5 * LSB, 256.5 * LSB):
        machine.steady(TRACKING, current)
        machine.session.command("op")
        gates.append(machine.scalar("v(xth.g)"))
    gm = LSB / abs(gates[0] - gates[1])
    machine.steady(TRACKING, 255.5 * LSB)
    machine.session.command("alter @iin[acmag] = 1")
    machine.session.command("noise v(xth.g) iin dec 10 1k 10g")
    gate_noise = machine.scalar("onoise_total")
    machine.session.command("alter @iin[acmag] = 0")
    if not gate_noise > 0:
        raise SimulationError(f"no gate noise: {gate_noise}")
    return {"th_gm": gm, "th_noise": gm * gate_noise}


def core_transient(machine):
    inputs = [x * LSB for x in TRANSFER_INPUTS] + [COMPARATOR_INPUT * LSB] * 2
    transfer_frames = len(TRANSFER_INPUTS)
    threshold_frame = transfer_frames
    timing_frame = transfer_frames + 1
    stop = machine.frame_start(len(inputs))
    machine.session.command("reset")
    machine.start(inputs, stop)

    # the dac follows the trials that an ideal register makes for each input, so x swings as in a conversion
    for frame in range(transfer_frames):
        for decision, code in enumerate(trials_for(inputs[frame]), start=1):
            machine.set_dac(frame, decision, code * LSB, send=False)
    machine.send_dac()
    machine.run_to(machine.frame_start(threshold_frame) - 1e-9, first=True)

    # the transfer is taken at the last decision, which settles the LSB; the first decision's reset still
    # holds the hand-over from track, so the droop runs from the second
    helds = [[machine.held(frame, d) for d in range(1, DECISIONS + 1)] for frame in range(transfer_frames)]
    offset, gain, square, residual = fit_transfer(inputs[:transfer_frames], [h[-1] for h in helds])
    droops = [(h[-1] - h[1]) / ((DECISIONS - 2) * machine.period) for h in helds]
    droop = sum(droops) / len(droops)
    offset -= droop * (machine.release(0, DECISIONS) - machine.hold_time(0))
    reference = helds[TRANSFER_INPUTS.index(COMPARATOR_INPUT)]

    # threshold: bisection on the net current, one decision a step, each read at its sampling edge
    low, high = -THRESHOLD_SPAN * LSB, THRESHOLD_SPAN * LSB
    trials = []
    for decision in range(1, DECISIONS + 1):
        middle = 0.5 * (low + high)
        current = reference[decision - 1] - middle
        machine.set_dac(threshold_frame, decision, current)
        machine.run_to(machine.sample_time(threshold_frame, decision) - 0.5e-9)
        answer = machine.decision(threshold_frame, decision)
        trials.append((decision, current, answer))
        if answer == 1:
            high = middle
        elif answer == 0:
            low = middle
    machine.run_to(machine.frame_start(timing_frame) - 1e-9)
    pairs = []
    for decision, current, answer in trials:
        net = machine.held(threshold_frame, decision) - current
        pairs += [(net, 0), (net, 1)] if answer is None else [(net, answer)]
    threshold = threshold_from(pairs)

    # decision time: alternate signs about the threshold, so that every decision moves the output
    reference = [machine.held(threshold_frame, d) for d in range(1, DECISIONS + 1)]
    commanded = []
    for decision, overdrive in enumerate(OVERDRIVES, start=1):
        current = reference[decision - 1] - threshold - overdrive * LSB
        commanded.append(current)
        machine.set_dac(timing_frame, decision, current, send=False)
    machine.send_dac()
    machine.run_to(stop - 1e-9)
    timing_nets = [machine.held(timing_frame, d) - commanded[d - 1] for d in range(1, DECISIONS + 1)]

    ones, zeros = ([], []), ([], [])
    times = {}
    for decision, net in enumerate(timing_nets, start=1):
        overdrive = net - threshold
        expected = 1 if overdrive > 0 else 0
        time = machine.crossing(timing_frame, decision, expected)
        target = ones if expected else zeros
        target[0].append(overdrive)
        target[1].append(time)
        times[OVERDRIVES[decision - 1]] = time
    delay_one, charge_one = fit_decision_time(*ones)
    delay_zero, charge_zero = fit_decision_time(*zeros)

    values = {
        "th_gain": gain,
        "th_offset": offset,
        "th_square": square,
        "th_droop": droop,
        "th_fit_residual": residual,
        "cmp_threshold": threshold,
        "cmp_delay_one": delay_one,
        "cmp_charge_one": charge_one,
        "cmp_delay_zero": delay_zero,
        "cmp_charge_zero": charge_zero,
    }
    for frame, x in enumerate(TRANSFER_INPUTS):
        values[f"held_error_lsb_{x:g}".replace(".", "p")] = helds[frame][-1] / LSB - x
    for overdrive, time in times.items():
        label = f"{abs(overdrive):g}".replace(".", "p")
        sign = "plus" if overdrive > 0 else "minus"
        values[f"decision_ns_{sign}_{label}"] = math.nan if time is None else time * 1e9
    return values
