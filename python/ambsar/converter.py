"""The whole macro in ngspice, converting frame by frame under a search's control.

One ngspice process keeps one mismatch draw. The trim runs first at 1.8 V and 27 C in one transient; the circuit
is then reset to the row's supply and temperature for a second transient, both with the same draw.
"""
import math
import os
import pathlib

from . import T255_IDEAL
from .ngspice import Session, SimulationError
from .trim import STEP, trim

FRAME = 10
TRIM_VDD = 1.8
TRIM_TEMP = 27
# wait after a trim write: the dac's full-scale current comes within 0.05 LSB of its final value 4.7-5.9 us
# after an 8-word step, the search's largest (trim_settle at slow, tt and fast, extracted dac); 7.5 us keeps
# 1.6 us (28 %) over the slowest, and the trim_settle row holds the measured figure under this wait
SETTLE_TIME = 7.5e-6
SEARCH_BITS = 5
EDGE = 5e-9
RESET_EDGE = 1e-9


def environment():
    def number(name, default=None):
        text = os.environ.get(name, "")
        if text == "":
            if default is None:
                raise SystemExit(f"{name} is not set")
            return default
        return float(text)

    return {
        "header": os.environ.get("SIGNOFF_HEADER") or _missing("SIGNOFF_HEADER"),
        "netlist": os.environ.get("SIGNOFF_NETLIST") or _missing("SIGNOFF_NETLIST"),
        "folder": pathlib.Path(os.environ.get("SIGNOFF_DIR") or _missing("SIGNOFF_DIR")),
        "vdd": number("SIGNOFF_VDD"),
        "vddd": number("SIGNOFF_VDDD", number("SIGNOFF_VDD")),
        "temp": number("SIGNOFF_TEMP"),
        "fclk": number("SIGNOFF_FCLK", 4e6),
    }


def _missing(name):
    raise SystemExit(f"{name} is not set")


class Converter:
    """Frame n samples at clock edge 1 + 10n and shows its code from edge 9 + 10n; the input for frame n is
    applied with a 5 ns edge just after edge 10n - 1, when tracking starts."""

    def __init__(self, root, env, probes=()):
        self.root = pathlib.Path(root).resolve()
        self.env = env
        self.period = 1 / env["fclk"]
        self.folder = env["folder"]
        deck = self.folder / "converter.sp"
        deck.write_text(self._deck())
        self.session = Session(str(deck), self.folder / "converter.log")
        self.probes = list(probes)

    def _deck(self):
        cosim = self.root / "build" / "cosim" / "ambsar_cosim.so"
        if not cosim.exists():
            raise SystemExit(f"{cosim} is missing: run make first")
        period = 1 / self.env["fclk"]
        return f"""ambsar converter bench
.include {self.env['header']}
.include {self.env['netlist']}
.include {self.root / 'spice' / 'ambsar.spice'}
.model ambsar_logic d_cosim simulation="{cosim}"
* klu: the same time points as sparse in a quarter less time on this netlist; the deck runs no .noise.
* chgtol 1e-13: half the time points; fullscale's 255th transitions (0.05 lsb bisection) came out the same at tt
* and fast with it as with the default 1e-14
.option klu chgtol=1e-13
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
* reference: 2.0 uA with a real source's impedance
iref vdda iref 2u
rref vdda iref 1g
cref iref 0 1p
* input drawn out of iin through 20 Mohm and 0.5 pF, edges set by the search
iin iin 0 pwl(0 {T255_IDEAL} 1 {T255_IDEAL})
rin iin 0 20meg
cin iin 0 0.5p
* clock and reset through 50 ohm
vclk clks 0 pulse(0 {{vddd}} {period / 2:.6e} 0.5n 0.5n {period / 2 - 0.5e-9:.6e} {period:.6e})
rclk clks clk 50
* reset pulled low after 5 ns: the register's asynchronous reset acts on an edge in simulation;
* the search drives it again while a trim word settles
vrst rsts 0 pwl(0 1 1 1)
rrst rsts rst_n 50
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
xdut vdda vddd 0 iin iref clk rst_n trim0 trim1 trim2 trim3 trim4 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 valid ambsar
cout0 dout0 0 10f
cout1 dout1 0 10f
cout2 dout2 0 10f
cout3 dout3 0 10f
cout4 dout4 0 10f
cout5 dout5 0 10f
cout6 dout6 0 10f
cout7 dout7 0 10f
coutv valid 0 10f
.end
"""

    def edge(self, k):
        return self.period / 2 + k * self.period

    def start(self, vdd, vddd, temp, frames, word, current):
        """A new transient at this supply and temperature, long enough for frames conversions, whose first frame
        converts current."""
        s = self.session
        s.command(f"alterparam vdd={vdd}")
        s.command(f"alterparam vddd={vddd}")
        s.command("reset")
        s.command(f"option temp={temp}")
        self.vdd = vdd
        self.vddd = vddd
        self.frame = 0
        self.set_word(word)
        self.stop = self.edge(FRAME * frames + 1)
        self.points = [(0.0, current)]
        self._send_input()
        self.reset_points = [(0.0, 1.0), (5e-9, 1.0), (5e-9 + RESET_EDGE, 0.0),
                             (self.period / 4, 0.0), (self.period / 4 + RESET_EDGE, 1.0)]
        self._send_reset()
        self._send_clock(0)
        saved = ["v(xdut.xcore.x)", "v(valid)", "i(vdda)", "i(vddd)"] + [f"v(dout{k})" for k in range(8)] + self.probes
        s.command("save " + " ".join(saved))
        s.run_to(self.result_time(0))
        # the step is capped at a quarter clock: the edges of the clock and the logic set it during a
        # conversion, and a settling wait in reset is static (fullscale gave the same transitions at tt, slow and
        # fast with a tenth)
        output = s.command(f"tran {self.period / 100:.4e} {self.stop:.6e} 0 {self.period / 4:.4e}")
        if f"TEMP = {float(temp):.6f}" not in output:
            raise SimulationError(f"the transient did not run at {temp} C")
        self.output_start = output

    def set_word(self, word):
        if not 0 <= word < 32:
            raise ValueError(f"no trim word {word}")
        for bit in range(5):
            self.session.command(f"alter vt{bit} dc={self.vddd if word >> bit & 1 else 0}")
        self.word = word

    def result_time(self, frame):
        return self.edge(9 + FRAME * frame) + 0.4 * self.period

    def track_time(self, frame):
        return 0.0 if frame == 0 else self.edge(FRAME * frame - 1) + 10e-9

    def set_input(self, frame, current):
        """Input for the given frame, ramped in 5 ns at the start of its track."""
        begin = self.track_time(frame)
        self.points.append((begin, self.points[-1][1]))
        self.points.append((begin + EDGE, current))
        self._send_input()

    def _send_reset(self):
        values = " ".join(f"{t:.9e} {level * self.vddd:.6e}" for t, level in self.reset_points)
        self.session.command(f"alter @vrst[pwl] = [ {values} {self.stop + 1e-6:.9e} {self.vddd:.6e} ]")

    def _send_input(self):
        last = self.points[-1][1]
        values = " ".join(f"{t:.9e} {i:.6e}" for t, i in self.points + [(self.stop + 1e-6, last)])
        self.session.command(f"alter @iin[pwl] = [ {values} ]")

    def code(self):
        """Code shown at the end of the current frame; a frame with no valid flag fails."""
        s = self.session
        if s.value("v(valid)") < 0.5 * self.vddd:
            raise SimulationError(f"no valid code at frame {self.frame}")
        code = 0
        for bit in range(8):
            level = s.value(f"v(dout{bit})")
            if 0.2 * self.vddd < level < 0.8 * self.vddd:
                raise SimulationError(f"dout{bit} is undecided at frame {self.frame}: {level} V")
            code |= (level > 0.5 * self.vddd) << bit
        return code

    def use_word(self, word):
        """Writes word, and waits for it to settle, unless it is already the one in use."""
        if word != self.word:
            self.set_word(word)
            self.settle()

    def convert(self, current):
        """One conversion of current in the next frame."""
        frame = self.frame
        if frame > 0:
            self.set_input(frame, current)
            self.session.run_to(self.result_time(frame))
            self.session.command("resume")
        elif current != self.points[0][1]:
            raise ValueError("the first frame converts the current given to start")
        code = self.code()
        self.frame += 1
        return code

    def settle_frames(self):
        """Whole frames that cover the settling wait at this clock."""
        return math.ceil(SETTLE_TIME / (FRAME * self.period) - 1e-9)

    def search_frames(self):
        """Frames that one trim search takes: a written word, its wait and a conversion for each step."""
        return (SEARCH_BITS + 1) * (self.settle_frames() + 1)

    def settle(self):
        """Holds the register in reset while a new trim word settles: the T/H tracks and every bit
        is steered to the dump, as in a conversion's track phase. Reset falls in the last frame's output
        cycle, after its code was read, and rises a quarter clock before the next frame's first edge.

        The clock stops low from the first falling edge in reset until two edges before reset rises: in reset
        the logic's outputs hold, so the analog part sees the same inputs, and the clock's edges would only
        hold ngspice's time step down (each edge is a breakpoint, after which the step starts again small)."""
        frames = self.settle_frames()
        fall = self.edge(FRAME * self.frame - 1) + 0.45 * self.period
        rise = self.edge(FRAME * (self.frame + frames) - 1) + 0.25 * self.period
        if self.frame == 0:
            raise ValueError("a word settles only after the first frame")
        self.reset_points += [(fall, 1.0), (fall + RESET_EDGE, 0.0), (rise, 0.0), (rise + RESET_EDGE, 1.0)]
        self._send_reset()
        resume = FRAME * (self.frame + frames) - 2
        if resume > FRAME * self.frame:
            self.session.run_to(self.edge(FRAME * self.frame - 1) + 0.75 * self.period)
            self.session.command("resume")
            self._send_clock(resume)
        self.frame += frames

    def _send_clock(self, first):
        """The clock from rising edge first on, low before it."""
        t = self.period
        self.session.command(f"alter @vclk[pulse] = [ 0 {self.vddd:.6e} {self.edge(first):.9e} "
                             f"0.5e-9 0.5e-9 {t / 2 - 0.5e-9:.9e} {t:.9e} ]")

    def search_trim(self):
        """The trim procedure at the present supply and temperature: words tried and the word kept."""
        conversions = []

        def measure(word, current):
            self.use_word(word)
            code = self.convert(current)
            conversions.append((word, current, code))
            return code

        word, tried = trim(lambda w: measure(w, T255_IDEAL) == 255,
                           lambda w: measure(w, T255_IDEAL * (1 + 0.5 * STEP)) == 255)
        return word, conversions

    def average(self, expression, begin, end):
        return self.session.measure(f"avg {expression} from={begin:.6e} to={end:.6e}")

    def extreme(self, kind, expression, begin, end):
        return self.session.measure(f"{kind} {expression} from={begin:.6e} to={end:.6e}")

    def value_at(self, expression, time):
        return self.session.measure(f"find {expression} at={time:.6e}")

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
