"""The real-number model of the macro (model/) in Icarus: a record of inputs in, its codes out."""
import math
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = ["model/ambsar_record_tb.sv", "model/ambsar_model.sv", "model/ambsar_core_model.sv",
           "rtl/ambsar_ctrl.sv"]
PARAMETERS = ([f"i_b{x}" for x in range(8)]
              + ["i_zero", "trim_word", "th_gain", "th_offset", "th_square", "th_droop", "noise_rms",
                 "cmp_threshold", "cmp_delay_one", "cmp_charge_one", "cmp_delay_zero", "cmp_charge_zero"])


class ModelError(RuntimeError):
    pass


class Model:
    """The model compiled once into folder; each record runs vvp with the parameters as plusargs."""

    def __init__(self, folder, parameters, fclk=4e6, word=16, seed=1):
        self.folder = pathlib.Path(folder)
        unknown = sorted(set(parameters) - set(PARAMETERS))
        if unknown:
            raise ModelError(f"not a model parameter: {', '.join(unknown)}")
        for name, value in parameters.items():
            if not math.isfinite(value):
                raise ModelError(f"{name} is not finite: {value}")
        if not 0 <= word < 32 or int(word) != word:
            raise ModelError(f"no trim word {word}")
        self.arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()]
        self.arguments += [f"+fclk={fclk:.9g}", f"+trim={int(word)}", f"+noise_seed={int(seed)}"]
        self.program = self.folder / "ambsar_model.vvp"
        result = subprocess.run(["iverilog", "-g2012", "-o", str(self.program)] + [str(ROOT / s) for s in SOURCES],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0:
            raise ModelError(f"iverilog failed: {result.stdout.strip()}")
        self.runs = 0

    def convert(self, currents, name="record"):
        """Codes of a list of input currents, one conversion each."""
        currents = [float(c) for c in currents]
        if not currents:
            raise ModelError("no inputs")
        self.runs += 1
        inputs = self.folder / f"{name}_inputs.txt"
        codes = self.folder / f"{name}_codes.txt"
        inputs.write_text("".join(f"{c:.9e}\n" for c in currents))
        if codes.exists():
            codes.unlink()
        result = subprocess.run(["vvp", "-n", str(self.program), f"+inputs={inputs}", f"+codes={codes}"]
                                + self.arguments, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0 or "error" in result.stdout.lower():
            raise ModelError(f"vvp failed: {result.stdout.strip()}")
        if f"conversions = {len(currents)}" not in result.stdout:
            raise ModelError(f"vvp did not convert every input: {result.stdout.strip()}")
        values = []
        for line in codes.read_text().splitlines():
            word = line.strip()
            if not word.isdigit() or not 0 <= int(word) < 256:
                raise ModelError(f"{codes}: not a code: {line!r}")
            values.append(int(word))
        if len(values) != len(currents):
            raise ModelError(f"{codes}: {len(values)} codes for {len(currents)} inputs")
        return values
