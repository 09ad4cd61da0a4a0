import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

CODES = 64
FREQUENCY_HZ = 40.0e6
PIN_STRAY_F = 1.0e-12                     # bench crystal, each pin to vss
REFERENCES_V = (1.2, 1.164)               # LDO reference for the static pushing
AMPLITUDE_CODE = 42
BLOCKS = ("bandgap", "ref_filter", "ldo", "clock_buffer", "luaxo")
SIMULATION_TIMEOUT_S = 3600
TRIM_JOBS = 3                             # trims side by side; the three corners share eight cores

# crystal, as the model's defaults
MOTIONAL_F = 5.0e-15
SHUNT_F = 2.0e-12
PACKAGE_F = 0.2e-12
SERIES_HZ = 40.0e6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


# DECKS
CODE_SOURCES = """
* ENABLE AND CODE
ven en_drive 0 {vddd}
ren en_drive en 1k
""" + "".join(f"vcode{bit} code{bit}_drive 0 0\nrcode{bit} code{bit}_drive code{bit} 1k\n" for bit in range(6))

TEST_SOURCES = """
* TEST PORTS
* Each pin is a port of one S-parameter analysis, coupled through 1 F, so the core keeps
* its own operating point and one operating point gives the whole admittance matrix.
* The crystal's pin strays are left out, because the model adds its own.
vtest_xi drive_xi 0 dc 0 ac 1 portnum 1 z0 50
vtest_xo drive_xo 0 dc 0 ac 1 portnum 2 z0 50
ccouple_xi drive_xi xi 1
ccouple_xo drive_xo xo 1
"""

# Prints the imaginary parts of both pins' driving-point and transfer admittances over
# omega for the code in $code, as a line 'code N' and lines 'y11 = ...' and so on.
MEASURE_CODE = """
  echo "code $code"
  let b = $code
""" + "".join(f"""  let level = $vdigital*(b - 2*floor(b/2))
  alter vcode{bit} dc = $&level
  let b = floor(b/2)
""" for bit in range(6)) + """  sp lin 1 40meg 40meg
  let y11 = imag(y_1_1)/$omega
  let y22 = imag(y_2_2)/$omega
  let y12 = imag(y_1_2)/$omega
  print y11
  print y22 y12
"""


def includes(header, netlist, root):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {Path(root, 'spice', block + '.spice')}" for block in BLOCKS]
    return "\n".join(lines) + "\n"


def sweep_deck(header, netlist, root):
    return f"""Luaxo model bench, core pin capacitances at 40 MHz over the load codes
{includes(header, netlist, root)}
* SUPPLIES
vsupply vdd 0 {{vdd}}
vdigital vddd 0 {{vddd}}
{CODE_SOURCES}
* MACRO
xluaxo vdd vddd 0 xi xo en code0 code1 code2 code3 code4 code5 clk_out luaxo
cload clk_out 0 100f
{TEST_SOURCES}
.control
op
let vd = v(vddd)
set vdigital = "$&vd"
let vreg = v(xluaxo.vreg)
print vreg
set omega = {2 * math.pi * FREQUENCY_HZ:.12g}

set code = 0
repeat {CODES}
{MEASURE_CODE}
  let next = $code + 1
  set code = "$&next"
end
.endc
.end
"""


def pushing_deck(header, netlist, root):
    levels = " ".join(f"{level:g}" for level in REFERENCES_V)
    return f"""Luaxo model bench, core pin capacitances at two vreg levels
{includes(header, netlist, root)}
* SUPPLIES
vsupply vdd 0 {{vdd}}
vdigital vddd 0 {{vddd}}
{CODE_SOURCES}
* MACRO, BLOCK BY BLOCK, WITH THE REFERENCE FROM THE BENCH
* The bandgap still supplies the bias currents of the LDO and the core.
xbandgap vdd 0 vref ibias_ldo ibias_core bandgap
xfilter vref vfilt 0 ref_filter
vreference vbench 0 {REFERENCES_V[0]:g}
xldo vdd 0 vbench vreg vreg ibias_ldo ldo
xcore xi xo vreg 0 en code0 code1 code2 code3 code4 code5 ibias_core xo_core
xbuffer xi clk_out en vddd 0 clock_buffer
cload clk_out 0 100f
xwire_bias_ldo ibias_ldo 0 cparasitic c=30f
xwire_bias_core ibias_core 0 cparasitic c=40f
{TEST_SOURCES}
.control
set omega = {2 * math.pi * FREQUENCY_HZ:.12g}
foreach reference {levels}
  alter vreference dc = $reference
  op
  let vd = v(vddd)
  set vdigital = "$&vd"
  let vreg = v(vreg)
  print vreg
  foreach code 0 {CODES - 1}
{MEASURE_CODE}
  end
end
.endc
.end
"""


def spiceinit(header):
    """ngspice start-up for the run folder, with the kit's OSDI models beside its .lib files."""
    models = None
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib":
            models = Path(words[1]).parent
            break
    if models is None:
        raise BenchError(f"{header} names no model library")
    osdi = models.parent / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def simulate(folder, name, deck):
    path = Path(folder, name + ".sp")
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=SIMULATION_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran past {SIMULATION_TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    Path(folder, name + ".log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on {name} with status {result.returncode}")
    return log


# READING
def read_sweeps(text):
    """Sweeps as printed: 'vreg = V' opens one, 'code N' opens a code, and each code
    takes 'y11 = ...', 'y22 = ...' and 'y12 = ...'."""
    sweeps = []
    values = None

    def close():
        if values is None:
            return
        missing = [name for name in ("y11", "y22", "y12") if name not in values]
        if missing:
            raise BenchError(f"code {code} has no {missing[0]}")
        sweeps[-1]["codes"][code] = pins(values["y11"], values["y22"], values["y12"])

    for line in text.splitlines():
        opened = re.fullmatch(r"\s*code\s+(\S+)\s*", line)
        printed = re.fullmatch(r"\s*(vreg|y11|y22|y12)\s*=\s*(\S+)\s*", line)
        if opened:
            close()
            if not sweeps:
                raise BenchError("a code is printed before its vreg")
            if not re.fullmatch(r"\d+", opened.group(1)):
                raise BenchError(f"garbled line {line!r}")
            code = int(opened.group(1))
            if code in sweeps[-1]["codes"]:
                raise BenchError(f"code {code} printed twice")
            values = {}
        elif printed:
            name, word = printed.groups()
            if not re.fullmatch(NUMBER, word) or not math.isfinite(float(word)):
                raise BenchError(f"garbled line {line!r}")
            if name == "vreg":
                close()
                values = None
                sweeps.append({"vreg": float(word), "codes": {}})
            elif values is None or name in values:
                raise BenchError(f"{name} printed outside a code")
            else:
                values[name] = float(word)
    close()
    return sweeps


def pins(y11, y22, y12):
    """Each pin's capacitance to vss and the capacitance across, from the imaginary
    admittances over omega."""
    across = -y12
    return {"xi": y11 - across, "xo": y22 - across, "across": across}


def require_codes(sweep, codes):
    missing = [code for code in codes if code not in sweep["codes"]]
    if missing:
        raise BenchError(f"no .ac result for code {missing[0]} ({len(missing)} missing)")


# MODEL PARAMETERS
def core_parameters(sweep):
    """C(0) and the mean LSB at each pin and across the pins, from codes 0 and 63."""
    require_codes(sweep, (0, CODES - 1))
    low, high = sweep["codes"][0], sweep["codes"][CODES - 1]
    parameters = {
        "CXI0_F": low["xi"],
        "LSBXI_F": (high["xi"] - low["xi"]) / (CODES - 1),
        "CXO0_F": low["xo"],
        "LSBXO_F": (high["xo"] - low["xo"]) / (CODES - 1),
        "CXIXO_F": low["across"],
        "LSBXIXO_F": (high["across"] - low["across"]) / (CODES - 1),
        "VREG0_V": sweep["vreg"],
    }
    for pin in ("xi", "xo"):
        if parameters[f"LSB{pin.upper()}_F"] <= 0:
            raise BenchError(f"{pin} does not rise from code 0 to code {CODES - 1}")
    return parameters


def load_frequency(core):
    """Crystal equation at the load of both pins, each with the crystal's pin stray."""
    xi = core["xi"] + PIN_STRAY_F
    xo = core["xo"] + PIN_STRAY_F
    load = xi * xo / (xi + xo) + core["across"] + PACKAGE_F
    return SERIES_HZ * math.sqrt(1.0 + MOTIONAL_F / (SHUNT_F + load))


def static_pushing(first, second):
    """ppm of frequency per volt of vreg between two sweeps, at codes 0 and 63."""
    low, high = sorted((first, second), key=lambda sweep: sweep["vreg"])
    if high["vreg"] - low["vreg"] < 1e-3:
        raise BenchError("the two vreg levels are not apart")
    slopes = []
    for code in (0, CODES - 1):
        require_codes(low, (code,))
        require_codes(high, (code,))
        ratio = load_frequency(high["codes"][code]) / load_frequency(low["codes"][code])
        slopes.append((ratio - 1.0) * 1e6 / (high["vreg"] - low["vreg"]))
    return slopes


# AGREEMENT
def cap_error(model, measured):
    """Worst |C_model - C_ac| / C_ac in percent over codes and pins, with its code and pin.
    model maps code to each pin's load with its stray, measured maps code to .ac values
    without it."""
    worst = (-1.0, None, None)
    for code in range(CODES):
        if code not in model or code not in measured:
            raise BenchError(f"code {code} is missing from the model or the .ac")
        for pin in ("xi", "xo"):
            actual = measured[code][pin] + PIN_STRAY_F
            if actual <= 0:
                raise BenchError(f"{pin} at code {code} is not a capacitance")
            error = abs(model[code][pin] - actual) / actual * 100.0
            if error > worst[0]:
                worst = (error, code, pin)
    return worst


def frequency_error(model, measured):
    """Worst |f_model / f_ac - 1| in ppm over codes, with its code, both at the .ac load."""
    worst = (-1.0, None)
    for code in range(CODES):
        if code not in model or code not in measured:
            raise BenchError(f"code {code} is missing from the model or the .ac")
        error = abs(model[code]["load_hz"] / load_frequency(measured[code]) - 1.0) * 1e6
        if error > worst[0]:
            worst = (error, code)
    return worst


# MODEL
def probe_source(parameters, vreg):
    overrides = ",\n    ".join(f".{name}({value:.9g})" for name, value in parameters.items())
    return f"""`timescale 1ns / 1ps
module model_probe;
  luaxo_model #(
    {overrides}
  ) model (.en(1'b0), .code(6'd0), .offset_ppm(0.0), .vreg_v({vreg:.9g}), .clk_xo());

  initial begin
    for (int c = 0; c < {CODES}; c++)
      $display("model %0d %.9e %.9e %.9e %.9e %.9e %.9e", c, model.pin_xi_f(c), model.pin_xo_f(c),
               model.load_hz(c, 0.0), model.target_hz(c, 0.0, {vreg:.9g}), model.motional_current_a(c, {vreg:.9g}),
               model.drive_level_w(c, {vreg:.9g}));
    $finish;
  end
endmodule
"""


def read_model(text):
    table = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "model":
            continue
        try:
            code = int(words[1])
            values = [float(word) for word in words[2:]]
        except (ValueError, IndexError):
            raise BenchError(f"garbled model line {line!r}") from None
        if len(values) != 6 or not all(math.isfinite(value) for value in values):
            raise BenchError(f"garbled model line {line!r}")
        table[code] = dict(zip(("xi", "xo", "load_hz", "hz", "motional_a", "drive_w"), values))
    missing = [code for code in range(CODES) if code not in table]
    if missing:
        raise BenchError(f"the model printed no line for code {missing[0]}")
    return table


def run_model(folder, root, parameters):
    probe = Path(folder, "model_probe.sv")
    probe.write_text(probe_source(parameters, parameters["VREG0_V"]))
    binary = Path(folder, "model_probe.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(Path(root, "model", "luaxo_model.sv")),
                            str(probe)], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("the model does not compile: " + build.stderr.strip())
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    Path(folder, "model_probe.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the model stopped with status {run.returncode}")
    return read_model(run.stdout)


# TRIM
def read_residual(text):
    values = re.findall(rf"^\s*residual_max_lsb\s*=\s*({NUMBER})\s*$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise BenchError("the trim runner printed no single residual_max_lsb")
    return float(values[0])


def run_trim(folder, root, parameters_path):
    runner = Path(root, "benches", "trim_run.py")
    if not runner.is_file():
        raise BenchError(f"{runner} is missing, so the trim was not run")
    result = subprocess.run([sys.executable, str(runner), "--params", str(parameters_path), "--out",
                             str(Path(folder, "trim")), "--cases", "offsets", "--jobs", str(TRIM_JOBS)],
                            cwd=root, capture_output=True, text=True)
    Path(folder, "trim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the trim runner stopped with status {result.returncode} (trim.log)")
    return read_residual(result.stdout)


# BENCH
def figure(name, value):
    print(f"{name} = {value:.9g}", flush=True)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("model_bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1
    root = Path.cwd()
    try:
        Path(folder, ".spiceinit").write_text(spiceinit(header))

        # pin capacitances at the corner's own vreg
        sweeps = read_sweeps(simulate(folder, "sweep", sweep_deck(header, netlist, root)))
        if len(sweeps) != 1:
            raise BenchError(f"the sweep printed {len(sweeps)} vreg levels, not one")
        sweep = sweeps[0]
        require_codes(sweep, range(CODES))
        parameters = core_parameters(sweep)

        # static pushing
        levels = read_sweeps(simulate(folder, "pushing", pushing_deck(header, netlist, root)))
        if len(levels) != len(REFERENCES_V):
            raise BenchError(f"the pushing deck printed {len(levels)} vreg levels, not {len(REFERENCES_V)}")
        slopes = static_pushing(*levels)
        parameters["PUSH_PPM_PER_V"] = sum(slopes) / len(slopes)

        figure("vreg_v", parameters["VREG0_V"])
        figure("c0_xi_pf", parameters["CXI0_F"] * 1e12)
        figure("lsb_xi_ff", parameters["LSBXI_F"] * 1e15)
        figure("c0_xo_pf", parameters["CXO0_F"] * 1e12)
        figure("lsb_xo_ff", parameters["LSBXO_F"] * 1e15)
        figure("c_xixo_ff", parameters["CXIXO_F"] * 1e15)
        figure("lsb_xixo_ff", parameters["LSBXIXO_F"] * 1e15)
        figure("push_code0_ppm_per_v", slopes[0])
        figure("push_code63_ppm_per_v", slopes[1])
        parameters_path = Path(folder, "parameters.json")
        parameters_path.write_text(json.dumps(parameters, indent=2) + "\n")

        # model against the whole array
        model = run_model(folder, root, parameters)
        error, code, pin = cap_error(model, sweep["codes"])
        figure("cap_error_max_pct", error)
        figure("cap_error_code", code)
        print(f"model_bench: worst load error at code {code}, pin {pin}", file=sys.stderr, flush=True)
        error, code = frequency_error(model, sweep["codes"])
        figure("freq_error_max_ppm", error)
        figure("freq_error_code", code)
        rows = ["code,model_load_hz,model_settled_hz,ac_load_hz"]
        rows += [f"{c},{model[c]['load_hz']:.3f},{model[c]['hz']:.3f},{load_frequency(sweep['codes'][c]):.3f}"
                 for c in range(CODES)]
        Path(folder, "frequency.csv").write_text("\n".join(rows) + "\n")
        figure("model_code0_mhz", model[0]["hz"] * 1e-6)
        figure("model_code63_mhz", model[CODES - 1]["hz"] * 1e-6)
        figure(f"load_code{AMPLITUDE_CODE}_mhz", model[AMPLITUDE_CODE]["load_hz"] * 1e-6)
        figure(f"motional_code{AMPLITUDE_CODE}_ma", model[AMPLITUDE_CODE]["motional_a"] * 1e3)
        figure(f"drive_code{AMPLITUDE_CODE}_uw", model[AMPLITUDE_CODE]["drive_w"] * 1e6)

        # trim over the planted offsets
        figure("trim_residual_max_lsb", run_trim(folder, root, parameters_path))
    except BenchError as failure:
        print(f"model_bench: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
