import re
import subprocess
from pathlib import Path

import numpy

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^[ \t]*(?:error|fatal)\b.*$|^.*(?:timestep too small|simulation\(s\) aborted|unable to open|"
                    r"no such command|could not find a valid modelname|unknown subckt|undefined parameter).*$", re.I | re.M)

# Each edge gets this long after its ramp before the next one starts; the energy window must close
# inside it, doubled tail included.
HOLD_NS = 12.0
SETTLE_NS = 1.0
OPEN_EARLY_NS = 0.2
STEP_PS = 2.0
SLEW_SHARE = 0.6


class Failed(Exception):
    pass


def ramp_ns(slew_ns):
    """Full ramp of a straight input edge whose 20 % to 80 % time is the table's slew."""
    return slew_ns / SLEW_SHARE


def timeline(slew_ns):
    rise = SETTLE_NS
    fall = rise + ramp_ns(slew_ns) + HOLD_NS
    stop = fall + ramp_ns(slew_ns) + HOLD_NS
    return rise, fall, stop


def header_lines(header, netlist):
    return [f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"']


def supplies_lines(volts):
    return [f"V{name.lower()} {name} 0 {value:.6g}" for name, value in volts.items()]


def transient(cell, ports, header, netlist, volts, pin, swing, output, slew_ns, load_pf, tail_ns, held=None,
              moves=True, step_ps=STEP_PS):
    """One run: `pin` rises then falls over `swing` V while the inputs in `held` sit at their levels;
    `output` carries load_pf. ngspice measures the 50 % times and integrates each supply's and the
    input's current over each edge's window; the vectors are written for the second integration.
    Where the edges move no output, each window ends tail_ns after the input's 50 % point and the
    output is not measured. The step is at most step_ps."""
    held = held or {}
    rise, fall, stop = timeline(slew_ns)
    ramp = ramp_ns(slew_ns)
    vout = volts[output["power"]]
    nodes = " ".join("0" if port == "VSS" else port for port in ports)
    title = f"* {cell}: {pin} rises and falls, slew {slew_ns} ns, load {load_pf} pF"
    if held:
        title += ", " + " ".join(f"{name}={value:.6g}" for name, value in held.items()) + " held"
    lines = [title, *header_lines(header, netlist)]
    lines += supplies_lines(volts)
    lines += [f"Vpin {pin} 0 PWL(0 0 {rise}n 0 {rise + ramp}n {swing:.6g} {fall}n {swing:.6g} {fall + ramp}n 0)"]
    lines += [f"Vheld_{name} {name} 0 {value:.6g}" for name, value in held.items()]
    lines += [f"Xdut {nodes} {cell}",
              f"Cload {output['name']} 0 {load_pf}p",
              f".tran {step_ps / 10:g}p {stop}n 0 {step_ps:g}p",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run"]
    out = output["name"].lower()
    currents = ["vpin"] + [f"v{name.lower()}" for name in volts]
    for edge, start, sense in (("r", rise, "rise"), ("f", fall, "fall")):
        lines += [f"meas tran tin_{edge} when v({pin.lower()})={swing / 2:.6g} {sense}=1 td={start}n"]
        if moves:
            lines += [f"meas tran tout_{edge} when v({out})={vout / 2:.6g} cross=1 td={start}n",
                      f"meas tran lo_{edge} when v({out})={0.2 * vout:.6g} cross=1 td={start}n",
                      f"meas tran hi_{edge} when v({out})={0.8 * vout:.6g} cross=1 td={start}n"]
        lines += [f"let w0_{edge} = {start - OPEN_EARLY_NS}e-9",
                  f"let w1_{edge} = {'tout' if moves else 'tin'}_{edge} + {tail_ns}e-9",
                  f"print w0_{edge} w1_{edge}"]
        lines += [f"meas tran q_{source}_{edge} integ i({source}) from=$&w0_{edge} to=$&w1_{edge}" for source in currents]
    lines += [f"wrdata data.txt v({pin.lower()}) v({out}) " + " ".join(f"i({source})" for source in currents),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), stop


def operating_point(cell, ports, header, netlist, volts, levels):
    """DC currents of each supply with the inputs held at `levels`."""
    nodes = " ".join("0" if port == "VSS" else port for port in ports)
    lines = [f"* {cell}: static state {' '.join(f'{k}={v:.6g}' for k, v in levels.items())}",
             *header_lines(header, netlist), *supplies_lines(volts)]
    lines += [f"Vin_{pin} {pin} 0 {value:.6g}" for pin, value in levels.items()]
    lines += [f"Xdut {nodes} {cell}", ".control", "op"]
    lines += [f"print i(v{name.lower()})" for name in volts]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run(deck, folder, name):
    """Run one deck in its own folder; the text it printed, or Failed naming the cause."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if bad := ERRORS.search(text):
        # ngspice names the deck line and the cause on the two lines after "Error on line N"
        cause = [bad.group(0).strip()] + [line.strip() for line in text[bad.end():].splitlines()[1:3] if line.strip()]
        raise Failed(f"{folder / name}: ngspice: {' / '.join(cause)}")
    if done.returncode != 0:
        raise Failed(f"{folder / name}: ngspice exit code {done.returncode}")
    return text


def printed(text, names):
    """One number for each name that ngspice printed as `name = value`."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
            raise Failed(f"ngspice printed no single number for {name}")
        values[name] = float(found[0])
    return values


def vectors(path, stop_s):
    """The columns that wrdata wrote, by name; the run must reach its stop time."""
    path = Path(path)
    if not path.is_file():
        raise Failed(f"{path}: no vectors were written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise Failed(f"{path}: no vectors were written")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names) or not all(re.fullmatch(NUMBER, w) for w in words):
            raise Failed(f"{path}:{number}: cannot read {line.strip()!r}")
        rows.append([float(w) for w in words])
    data = numpy.array(rows)
    if data[-1, 0] < stop_s * (1 - 1e-6):
        raise Failed(f"{path}: the run ended at {data[-1, 0]:.4g} s, before its stop at {stop_s:.4g} s")
    return {name.lower(): data[:, i] for i, name in enumerate(names)}


def integral(time, values, start, end):
    """Trapezoidal integral of a sampled waveform from start to end, cut at both ends by linear
    interpolation."""
    if not time[0] <= start < end <= time[-1]:
        raise Failed(f"the window from {start:.4g} to {end:.4g} s lies outside the run")
    inside = (time > start) & (time < end)
    t = numpy.concatenate([[start], time[inside], [end]])
    v = numpy.concatenate([[numpy.interp(start, time, values)], values[inside], [numpy.interp(end, time, values)]])
    return float(numpy.sum((t[1:] - t[:-1]) * (v[1:] + v[:-1]) / 2))
