#!/usr/bin/env python3
"""Decks and ngspice runs behind the jitter estimate from device noise; the sums are in model/jitter.py."""

import importlib.util
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import jitter, measure, ngspice, noise  # noqa: E402

COIL = ROOT / "netlist" / "coil.spice"
CELLS = ("vco", "bank", "cmldiv", "cp", "vrbias", "lpf", "tspc16", "pfd")

TARGET_HZ = 4.8e9

# oscillator runs
STEPS = 200
SETTLE_S = 3e-9
KICKS = 24
KICK_CYCLES = 8
KICK_CHARGE = 10e-15
KICK_WIDTH = 4e-12

# tail sensitivity: the tail current moved either way, at the osc bench's 50 steps a cycle
TAIL_STEP_A = 50e-6
TAIL_STEPS = 50
TAIL_RUN_S = 7.5e-9
TAIL_READ_S = 5e-9

# block runs
NOISE_FROM = 1e3
NOISE_TO = 1e9
EDGE_NOISE_TO = 1e11
EDGE_NOISE_AT = 1e9
DEVICES_AT = 1e5
SHUNT = "1e9"
TAIL_FROM = 1e3
TAIL_TO = 1e8


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return ngspice.run(deck, folder, folder / f"{name}.log")


def echoed(log, names):
    """Values that a deck echoed as 'figure NAME VALUE'."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^figure (\w+) (\S+)\s*$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise RuntimeError(f"deck did not give {', '.join(missing)}")
    return found


def spectrum(path):
    data = ngspice.read_wrdata(path, ["frequency", "onoise_spectrum"])
    return data["frequency"], data["onoise_spectrum"] ** 2


def head(title):
    return f"{title}\n.include {setting('SIGNOFF_HEADER')}\n.include {setting('SIGNOFF_NETLIST')}\n"


CONTROL = """set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
"""


def bits(code, width):
    return [(code >> k) & 1 for k in reversed(range(width))]


# pump

def pump_noise(folder, vdd, code, lock_v):
    """Output current noise with both units on and with both off, and each side's current, at the lock voltage."""
    c3, c2, c1, c0 = bits(code, 4)
    text = head("odilc pump noise at lock") + f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias vdd 0 en ib_bias ib_vco ib_div ib_bufi ib_bufq vrbias
vib ib_bias ib_cp 0
* the other bias outputs into diode loads like their blocks' inputs
xlvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=4
xldiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 W=2.86 L=0.15
xlbi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 W=2.86 L=0.15
xlbq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 W=2.86 L=0.15

xcp vdd 0 up upb dn dnb code3 code2 code1 code0 en ib_cp out cp
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vc3 code3 0 {c3 * vdd}
vc2 code2 0 {c2 * vdd}
vc1 code1 0 {c1 * vdd}
vc0 code0 0 {c0 * vdd}

* out held at the lock voltage; its current read as a voltage for .noise
vout out 0 {lock_v} ac 1
hsense sense 0 vout 1

.control
{CONTROL}
alter vup dc={vdd}
alter vupb dc=0
op
let isource = i(vout)
echo figure i_source $&isource
let ibias = i(vib)
echo figure i_bias $&ibias
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc={vdd}
alter vdnb dc=0
op
let isink = -i(vout)
echo figure i_sink $&isink
alter vup dc={vdd}
alter vupb dc=0
noise v(sense) vout dec 10 {NOISE_FROM:g} {NOISE_TO:g}
setplot previous
wrdata pump_noise.txt onoise_spectrum
noise v(sense) vout dec 1 {DEVICES_AT:g} {10 * DEVICES_AT:g} 1
setplot previous
set filetype=ascii
write pump_devices.raw
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc=0
alter vdnb dc={vdd}
noise v(sense) vout dec 10 {NOISE_FROM:g} {NOISE_TO:g}
setplot previous
wrdata pump_off_noise.txt onoise_spectrum
quit
.endc
.end
"""
    log = run(folder, "jitter_pump", text)
    values = echoed(log, ["i_source", "i_sink", "i_bias"])
    freq, psd = spectrum(folder / "pump_noise.txt")
    off_freq, off_psd = spectrum(folder / "pump_off_noise.txt")
    if off_freq.shape != freq.shape or not np.allclose(off_freq, freq):
        raise RuntimeError("the pump's on and off noise runs have different frequencies")
    devices = device_shares(folder / "pump_devices.raw")
    (folder / "pump_devices.txt").write_text(
        f"# share of the pump's output noise at {DEVICES_AT:g} Hz, percent\n"
        + "".join(f"{name} {share:.2f}\n" for name, share in devices))
    return values, freq, psd, off_psd


def device_spectra(path):
    """Frequencies, total output PSD and each device's PSD of an ASCII raw file of a .noise run.

    A device is a transistor or a resistor, by its hierarchical instance name. Their PSDs
    must add up to the total, so that a kind of device that is not read shows as a failure.
    """
    lines = path.read_text().splitlines() if path.is_file() else []
    try:
        names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:lines.index("Values:")]]
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (ValueError, IndexError, StopIteration) as error:
        raise RuntimeError(f"{path} is not an ASCII raw file") from error
    if points < 1 or len(words) != points * (len(names) + 1):
        raise RuntimeError(f"{path} is cut short")
    try:
        table = np.array(words, dtype=float).reshape(points, len(names) + 1)[:, 1:]
    except ValueError as error:
        raise RuntimeError(f"{path} holds a value that is no number") from error
    columns = dict(zip(names, table.T))
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise RuntimeError(f"{path} holds no frequency or onoise_spectrum")

    # A kit resistor's body and heads are one device. The parts of a device's noise (.id,
    # _thermal and the like) are not read: ngspice writes nan for some of an off switch's.
    devices = {}
    for name, values in columns.items():
        transistor = re.fullmatch(r"onoise\.m\.(.+?)\.msky130_fd_pr__[np]fet\w*", name)
        resistor = re.fullmatch(r"onoise_r\.(.+?)(\.rbody|\.rhead)?", name)
        if resistor and name.endswith(("_thermal", "_1overf")):
            resistor = None
        match = transistor or resistor
        if match:
            if not np.all(np.isfinite(values)):
                raise RuntimeError(f"{path}: {name} is not finite")
            devices[match.group(1)] = devices.get(match.group(1), 0.0) + values**2
    if not (np.all(np.isfinite(columns["frequency"])) and np.all(np.isfinite(columns["onoise_spectrum"]))):
        raise RuntimeError(f"{path} holds a non-finite frequency or total")
    total = columns["onoise_spectrum"] ** 2
    if not devices or not np.all(total > 0):
        raise RuntimeError(f"{path} holds no device noise")
    if np.any(np.abs(sum(devices.values()) / total - 1) > 0.05):
        raise RuntimeError(f"{path}: the devices' noise does not add up to the total")
    return columns["frequency"], total, devices


def device_shares(path):
    """Each device's share of an ASCII raw file's noise at its first frequency, largest first."""
    _, _, devices = device_spectra(path)
    first = {name: float(psd[0]) for name, psd in devices.items()}
    total = sum(first.values())
    return [(name, 100 * value / total) for name, value in sorted(first.items(), key=lambda item: -item[1])]


# filter

def filter_noise(folder, lock_v):
    text = head("odilc filter noise on vctrl") + f"""
vdd vdd 0 {{vdd}}
vhold hold 0 0
xlpf vdd 0 vctrl hold lpf
vbias bias 0 {lock_v} ac 1
rbias bias vctrl 1e12
.control
{CONTROL}
noise v(vctrl) vbias dec 10 {NOISE_FROM:g} {NOISE_TO:g}
setplot previous
wrdata lpf_noise.txt onoise_spectrum
quit
.endc
.end
"""
    run(folder, "jitter_lpf", text)
    return spectrum(folder / "lpf_noise.txt")


# divider and detector edges

EDGE_LOADS = """
* detector outputs into the pump, as in the loop
xcp vdd 0 dn dnb up upb vdd 0 0 0 en ibcp vout cp
icp vdd ibcp 28u
vout vout 0 0.85
cw_up up 0 8f
cw_upb upb 0 8f
cw_dn dn 0 8f
cw_dnb dnb 0 8f
* feedback divider output into a second detector's feedback input
xfbload vdd 0 0 fb lu lub ld ldb en pfd
cw_fb fb 0 20f
"""


def edge_transient(folder, vdd):
    """Slews of the divider and detector outputs, and the reset pulse, from one transient."""
    period = 1 / (TARGET_HZ / 2)
    text = head("odilc divider and detector edges") + f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}

* 2.4 GHz clock and reset release through kit cells
vclk clk_src 0 pulse({vdd} 0 0.2n 30p 30p {period / 2 - 30e-12:.4e} {period:.4e})
xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_4
vrst rst_src 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
xrst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1
xfb vdd 0 clk rst_n fb tspc16

* reference and feedback edges together, as in lock
vref ref_src 0 pulse({vdd} 0 1n 100p 100p {jitter.T_REF / 2 - 100e-12:.4e} {jitter.T_REF:.4e})
xref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xfbin ref_src 0 0 vdd vdd fbin sky130_fd_sc_hd__inv_2
cw_ref ref 0 20f
cw_fbin fbin 0 20f
xpfd vdd 0 ref fbin up upb dn dnb en pfd
{EDGE_LOADS}
.option klu method=trap
.control
{CONTROL}
tran 1p 8.4n 0 3p
wrdata edges.txt v(fb) v(up) v(dn)
quit
.endc
.end
"""
    run(folder, "jitter_edges", text)
    data = ngspice.read_wrdata(folder / "edges.txt", ["time", "v(fb)", "v(up)", "v(dn)"])
    t = data["time"]
    figures = {"fb_slew": noise.edge_slew(t, data["v(fb)"], vdd, after=1e-9)}
    for name in ("up", "dn"):
        wave = data[f"v({name})"]
        figures[f"{name}_slew"] = noise.edge_slew(t, wave, vdd, after=1e-9)
        widths = noise.pulse_widths(t, wave, vdd / 2, after=1e-9)
        figures[f"{name}_width"] = widths[0]
        figures[f"{name}_rise"] = noise.rise_time(t, wave, vdd, after=1e-9)
    return figures


def subcircuits(netlist, names):
    """Ports and element lines of the named subcircuits, searched through the netlist's includes."""
    found, pending, seen = {}, [Path(os.path.expandvars(str(netlist)))], set()
    wanted = {name.lower() for name in names}
    while pending and wanted - found.keys():
        path = pending.pop(0)
        if path in seen or not path.is_file():
            continue
        seen.add(path)
        current = None
        for line in re.sub(r"\n\+", " ", path.read_text(errors="replace")).splitlines():
            words = line.split()
            if not words:
                continue
            key = words[0].lower()
            if key == ".include" and len(words) > 1:
                pending.append(Path(words[1].strip("'\"")))
            elif key == ".subckt" and len(words) > 1 and words[1].lower() in wanted:
                current = words[1].lower()
                found[current] = ([word for word in words[2:] if "=" not in word], [])
            elif key == ".ends":
                current = None
            elif current and key[0] == "x":
                found[current][1].append(words)
    return found


def driving_gate(netlist, cell, net, prefix):
    """Hierarchical name of the input of the gate whose transistors drive a net of a cell.

    Returns the port name instead when that input is a port of the cell.
    """
    library = subcircuits(netlist, [cell])
    if cell.lower() not in library:
        raise RuntimeError(f"no subcircuit {cell}")
    ports, elements = library[cell.lower()]
    gates = {words[2] for words in elements
             if re.match(r"sky130_fd_pr__[np]fet", words[5] if len(words) > 5 else "") and net in (words[1], words[3])}
    if len(gates) == 1:
        gate = gates.pop()
        return gate if gate in ports else prefix + gate
    if gates:
        raise RuntimeError(f"{cell}: {net} is driven by more than one gate input ({', '.join(sorted(gates))})")
    for words in elements:
        nets = [word for word in words[1:-1] if "=" not in word]
        model = [word for word in words[1:] if "=" not in word][-1]
        if net in nets and not model.startswith("sky130_fd_pr__"):
            inner_ports = subcircuits(netlist, [model]).get(model.lower(), ([], []))[0]
            if len(inner_ports) != len(nets):
                continue
            outputs = [port for port, outer in zip(inner_ports, nets) if outer == net and port.upper() in ("X", "Y", "Q", "OUT")]
            if outputs:
                inner = driving_gate(netlist, model, outputs[0], f"{prefix}{words[0]}.")
                if inner in inner_ports:
                    return prefix + nets[inner_ports.index(inner)]
                return inner
    raise RuntimeError(f"{cell}: no gate drives {net}")


def edge_noise(folder, vdd):
    """Noise current and capacitance of the last gate of the divider and detector outputs at their switching points.

    Each output is held at VDD/2 and the input of the gate that drives it is
    set where that gate's pull-up and pull-down currents balance, so both of
    its devices conduct as they do halfway through an edge.
    """
    netlist = setting("SIGNOFF_NETLIST")
    gates = {"fb": driving_gate(netlist, "tspc16", "out", "xfb."),
             "up": driving_gate(netlist, "pfd", "up", "xpfd."),
             "dn": driving_gate(netlist, "pfd", "dn", "xpfd.")}
    for name, node in gates.items():
        if "." not in node:
            raise RuntimeError(f"the gate that drives {name} takes a port of its cell ({node})")
    lines = []
    for name, node in gates.items():
        lines += [f"dc vdrive_{name} {0.35 * vdd:.3f} {0.65 * vdd:.3f} 40m",
                  f"meas dc {name}_balance when i(vhold_{name})=0 cross=1",
                  f"set {name}_input = $&{name}_balance",
                  f"alter vdrive_{name} dc=${name}_input"]
    for name in gates:
        lines += ["ac lin 1 1e9 1e9", f"let c_{name} = abs(imag(i(vhold_{name})))/(2*pi*1e9)",
                  f"echo figure c_{name} $&c_{name}",
                  f"noise v(sense_{name}) vhold_{name} dec 10 {noise.BAND[0]:g} {EDGE_NOISE_TO:g}",
                  "setplot previous", f"wrdata {name}_noise.txt onoise_spectrum"]
    holds = "\n".join(f"vhold_{name} {name} 0 {vdd / 2} ac 1\nhsense_{name} sense_{name} 0 vhold_{name} 1\n"
                       f"vdrive_{name} {node} 0 0" for name, node in gates.items())
    text = head("odilc divider and detector output gates at the switching point") + f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
* divider and detector held in reset so that their inner nodes are driven
vclk clk 0 {{vdd}}
vrst rst_n 0 0
xfb vdd 0 clk rst_n fb tspc16
vref ref 0 0
vfbin fbin 0 0
vpfd_en pfd_en 0 0
xpfd vdd 0 ref fbin up upb dn dnb pfd_en pfd
{EDGE_LOADS}
{holds}
* some of the divider's dynamic nodes still float with the clock held, so every node gets a weak shunt
.option rshunt={SHUNT}
.control
{CONTROL}
{chr(10).join(lines)}
quit
.endc
.end
"""
    log = run(folder, "jitter_edge_noise", text)
    capacitance = echoed(log, [f"c_{name}" for name in gates])
    figures = {}
    for name in gates:
        freq, psd = spectrum(folder / f"{name}_noise.txt")
        figures[name] = (float(noise.resample(freq, psd, [EDGE_NOISE_AT])[0]), capacitance[f"c_{name}"])
    return figures


# oscillator

def bias_lines():
    """The osc bench's vrbias bias in place of the deck's ideal sources, as the model bench's tank runs take it."""
    spec = importlib.util.spec_from_file_location("osc_bench", ROOT / "benches" / "osc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.BIAS


def osc_deck(title, code, lock_v, body, control, klu=True):
    band = "\n".join(f"vd{k} d{k} 0 {{vdd*{int(code > k)}}}" for k in range(16))
    return head(title) + f""".include {COIL}
vddvco vddvco 0 {{vdd}}
vddbank vddbank 0 {{vdd}}
vdddiv vdddiv 0 {{vdd}}
ven en 0 {{vdd}}
vctrl vctrl 0 {lock_v:.4f}
{bias_lines()}
xvco vddvco 0 p n ct_tail vctrl en ibias vco
xbank p n d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vddbank 0 bank
xdiv vdddiv 0 p n ip in iq iqb divbias en cmldiv
{band}
{body}
{".option klu method=trap" if klu else ""}
.control
{CONTROL}
{control}
quit
.endc
.end
"""


TANK = """vtail ct_tail ct 0
xcoil p n ct coil
cw_tp p 0 15f
cw_tn n 0 15f
cw_ct ct 0 10f
.ic v(p)=0.55 v(n)=0.45
"""


def kick_times(period):
    return SETTLE_S + np.arange(KICKS) * (KICK_CYCLES + 1 / KICKS) * period


def isf_runs(folder, code, lock_v, period):
    """Kicked and unkicked transients with the same breakpoints; the unkicked run's kicks are zero."""
    times = kick_times(period)
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for t in times:
        points += [f"{t - KICK_WIDTH / 2:.6e} 0", f"{t:.6e} {{kick*{peak:.6e}}}", f"{t + KICK_WIDTH / 2:.6e} 0"]
    t_stop = times[-1] + (KICK_CYCLES + 1) * period
    step = period / STEPS
    waves = {}
    for name, scale in (("free", 0), ("kicked", 1)):
        body = TANK + f".param kick={scale}\n* charge kicks from n into p\nikick n p pwl({' '.join(points)})\n"
        control = (f"tran {step:.4e} {t_stop:.6e} 0 {step:.4e}\n"
                   f"wrdata {name}.txt v(p) v(n) v(ct)")
        run(folder, f"jitter_osc_{name}", osc_deck(f"odilc oscillator, {name} run", code, lock_v, body, control))
        waves[name] = ngspice.read_wrdata(folder / f"{name}.txt", ["time", "v(p)", "v(n)", "v(ct)"])
    return times, waves


def tail_runs(folder, code, lock_v, period):
    """Tank frequency with the tail current moved down and up by TAIL_STEP_A, from one deck."""
    step = period / TAIL_STEPS
    lines = []
    for name, extra in (("low", -TAIL_STEP_A), ("high", TAIL_STEP_A)):
        lines += [f"alterparam tail_step={extra:.6e}", "reset", f"tran {step:.4e} {TAIL_RUN_S:.4e} 0 {step:.4e}",
                  f"wrdata tail_{name}.txt v(p) v(n)", "destroy all"]
    # the extra current goes into the centre tap beside the tail's own
    body = TANK + ".param tail_step=0\nitail_step 0 ct dc {tail_step}\n"
    run(folder, "jitter_osc_tail", osc_deck("odilc oscillator with the tail current moved", code, lock_v, body,
                                            "\n".join(lines)))
    found = {}
    for name in ("low", "high"):
        data = ngspice.read_wrdata(folder / f"tail_{name}.txt", ["time", "v(p)", "v(n)"])
        found[name] = measure.frequency(data["time"], data["v(p)"] - data["v(n)"], 0.0, t_start=TAIL_READ_S)
    return found["low"], found["high"]


def osc_noise(folder, code, lock_v, bias, f0):
    """Differential short-circuit noise current of the core, bank and divider input at each bias point,
    and the tail current's noise at the cycle's mean bias.

    The coil is left out because its inductance shorts p to n at DC; its loss is added from its model.
    vft holds the tail's drain where the coil's centre tap would be, so the current through it is
    the tail current with the noise of the mirror and of vrbias behind it.
    """
    body = ("vfp p 0 0 ac 1\nvfn n 0 0\nvft ct_tail 0 0\n"
            "hp sp 0 vfp 1\nhn sn 0 vfn 1\nhtail stail 0 vft 1\n")
    mean = bias.mean(axis=0)
    lines = [f"alter vfp dc={mean[0]:.6f}", f"alter vfn dc={mean[1]:.6f}", f"alter vft dc={mean[2]:.6f}",
             "op", "let tail_a = i(vft)", "echo figure tail_a $&tail_a",
             f"noise v(stail) vfp dec 10 {TAIL_FROM:g} {TAIL_TO:g} 1", "setplot previous",
             "set filetype=ascii", "write tail_noise.raw"]
    for k, (vp, vn, vct) in enumerate(bias):
        lines += [f"alter vfp dc={vp:.6f}", f"alter vfn dc={vn:.6f}", f"alter vft dc={vct:.6f}",
                  "noise v(sp,sn) vfp dec 2 1e5 1e7", "setplot previous",
                  f"wrdata low_{k}.txt onoise_spectrum",
                  f"noise v(sp,sn) vfp lin 2 {f0:.6e} {1.001 * f0:.6e}", "setplot previous",
                  f"wrdata high_{k}.txt onoise_spectrum"]
    log = run(folder, "jitter_osc_noise", osc_deck("odilc oscillator noise at points of the cycle", code, lock_v,
                                                   body, "\n".join(lines), klu=False))
    white, flicker = [], []
    for k in range(len(bias)):
        _, high = spectrum(folder / f"high_{k}.txt")
        freq, low = spectrum(folder / f"low_{k}.txt")
        # i_p - i_n carries twice the differential current that a kick from n to p injects
        white.append(high[0] / 4)
        flicker.append(noise.flicker_coefficient(freq, low / 4))
    tail_freq, tail_psd, tail_devices = device_spectra(folder / "tail_noise.raw")
    return np.array(white), np.array(flicker), (tail_freq, tail_psd, tail_devices), echoed(log, ["tail_a"])["tail_a"]


def oscillator(folder, code, lock_v, f_lock, temp_c, kick_code, kicks):
    """Free-running phase PSD on jitter.GRID of the tank and of its tail (by name), with the oscillator's figures.

    kicks holds the kick times and the free and kicked runs (isf_runs) of band kick_code, which
    give the impulse sensitivity, the cycle's bias points and osc_f_ghz.
    """
    times, waves = kicks
    free, kicked = waves["free"], waves["kicked"]
    t = free["time"]
    vd = free["v(p)"] - free["v(n)"]
    f0 = measure.frequency(t, vd, 0.0, t_start=SETTLE_S)
    period = 1 / f0

    phases = noise.cycle_phase(t, vd, times)
    shifts, settle = noise.kick_phase_shifts(t, vd, kicked["time"], kicked["v(p)"] - kicked["v(n)"],
                                             times, period)
    isf = shifts / KICK_CHARGE
    bias = np.column_stack([np.interp(times, t, free[name]) for name in ("v(p)", "v(n)", "v(ct)")])
    white, flicker, (tail_freq, tail_psd, tail_devices), tail_a = osc_noise(folder, code, lock_v, bias, f_lock)
    coil, inductance = jitter.coil_noise(COIL.read_text(), f_lock, temp_c)
    white = white + coil

    # the tail's noise split between vrbias and the rest (the mirror in the vco cell)
    f_low, f_high = tail_runs(folder, code, lock_v, 1 / f_lock)
    sensitivity = jitter.tail_sensitivity(f_low, f_high, TAIL_STEP_A)
    reference = sum(psd for name, psd in tail_devices.items() if name.startswith("xbias."))
    rest = sum(psd for name, psd in tail_devices.items() if not name.startswith("xbias."))
    parts = jitter.split(tail_psd, {"tail_ref": reference, "tail": rest})
    tail = {name: jitter.tail_phase(jitter.GRID, noise.resample(tail_freq, psd, jitter.GRID), sensitivity)
            for name, psd in parts.items()}
    at = int(np.argmin(np.abs(np.log(tail_freq / DEVICES_AT))))
    ranked = sorted(tail_devices.items(), key=lambda item: -item[1][at])
    (folder / "tail_devices.txt").write_text(
        f"# share of the tail current's noise at {tail_freq[at]:.4g} Hz, percent\n"
        + "".join(f"{name} {100 * psd[at] / sum(p[at] for p in tail_devices.values()):.2f}\n"
                  for name, psd in ranked))

    swing = 0.5 * np.ptp(vd[t > SETTLE_S])
    q_max = swing / ((2 * np.pi * f0) ** 2 * inductance)
    psd = noise.oscillator(jitter.GRID, phases, isf, white, flicker)
    figures = {"osc_code": code, "osc_lock_v": lock_v, "isf_code": kick_code, "osc_f_ghz": f0 / 1e9,
               "swing_v": swing,
               "isf_rms": noise.isf_rms(phases, isf) * q_max, "isf_settle_pct": settle,
               "osc_pn_1mhz_dbc": float(noise.ssb_dbc(noise.oscillator(1e6, phases, isf, white, flicker))[0]),
               "tail_ma": tail_a * 1e3, "tail_khz_per_ua": sensitivity * 1e-6 / 1e3,
               "tail_noise_na_1mhz": float(np.sqrt(noise.resample(tail_freq, tail_psd, [1e6])[0])) * 1e9,
               "tail_ref_noise_pct_1mhz": float(100 * noise.resample(tail_freq, parts["tail_ref"], [1e6])[0]
                                                / noise.resample(tail_freq, tail_psd, [1e6])[0])}
    np.savetxt(folder / "isf.txt", np.column_stack([phases, isf, white, flicker, bias]),
               header="phase_rad isf_rad_per_c white_a2_hz flicker_a2 v_p v_n v_ct")
    return psd, tail, figures


# whole estimate

class DeviceNoise:
    """Device runs of one corner: the edges once, the filter at each lock voltage, the pump at each
    code and lock voltage, and the oscillator at each band and lock voltage, each made once."""

    def __init__(self, folder, vdd):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        ngspice.require_cells(setting("SIGNOFF_NETLIST"), CELLS)
        self.temp_c = float(setting("SIGNOFF_TEMP"))
        self.edges = edge_transient(self.folder, vdd)
        self.edge_gates = edge_noise(self.folder, vdd)
        self.runs = {}

    def once(self, key, make):
        if key not in self.runs:
            self.runs[key] = make()
        return self.runs[key]

    def subfolder(self, name):
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        return folder

    def filter(self, lock_v):
        label = f"lpf_{lock_v * 1e3:.0f}mv"
        return self.once(label, lambda: filter_noise(self.subfolder(label), lock_v))

    def pump(self, code, lock_v):
        label = f"pump_{code}_{lock_v * 1e3:.0f}mv"
        return self.once(label, lambda: pump_noise(self.subfolder(label), self.vdd, code, lock_v))

    def oscillator(self, band, lock_v, f_lock):
        # The kick runs cost about three times the rest of an oscillator estimate, and the
        # oscillator's own share of the jitter is under 1 %, so the first band's impulse
        # sensitivity and bias points serve every band. The .noise and tail runs are the band's own.
        label = f"osc_{band}_{lock_v * 1e3:.0f}mv"
        kicks = self.once("kicks", lambda: (band, isf_runs(self.subfolder(label), band, lock_v, 1 / f_lock)))
        return self.once(label, lambda: oscillator(self.subfolder(label), band, lock_v, f_lock, self.temp_c,
                                                   *kicks))

    def estimate(self, system, name, band, lock_v, f_lock, code, lock_check=None):
        """Jitter at 2.4 GHz of one loop at its band, lock voltage and pump code, with each source's share.

        lock_check is (t, current) of one lock window on vctrl at the lock voltage, or None.
        Writes NAME_figures.txt and NAME_phase_noise.txt.
        """
        values, pump_freq, pump_psd, pump_off_psd = self.pump(code, lock_v)
        pump = dict(values, freq=pump_freq, on_psd=pump_psd, off_psd=pump_off_psd)
        osc_psd, tail, osc_figures = self.oscillator(band, lock_v, f_lock)
        total, shares, psds, edge = jitter.estimate(system, self.vdd, pump, self.edges, self.edge_gates,
                                                    self.filter(lock_v), osc_psd, tail, lock_check)

        table = np.column_stack([jitter.GRID] + [noise.ssb_dbc(psds[source], divide=2) for source in psds]
                                + [noise.ssb_dbc(sum(psds.values()), divide=2)])
        np.savetxt(self.folder / f"{name}_phase_noise.txt", table,
                   header="frequency_hz " + " ".join(f"{source}_dbc" for source in psds) + " total_dbc"
                          f"  (L(f) at 2.4 GHz; jitter {total * 1e12:.4f} ps rms)")

        figures = {"jitter_ps": total * 1e12}
        figures.update({f"jitter_{source}_pct": part for source, part in shares.items()})
        figures.update(osc_figures)
        figures.update({
            "kvco_mhz_v": system.kvco / 1e6, "pump_code": code, "pump_bias_ua": values["i_bias"] * 1e6,
            "pump_source_ua": values["i_source"] * 1e6, "pump_sink_ua": values["i_sink"] * 1e6,
            "pump_share_pct": 100 * edge["share"], "reset_ps": edge["reset"] * 1e12,
            "offset_ps": edge["offset"] * 1e12, "dead_zone_ps": edge["dead_zone"] * 1e12,
            "detector_gain": edge["gain"], "divider_edge_fs": edge["divider_sigma"] * 1e15,
            "detector_edge_fs": edge["detector_sigma"] * 1e15, "xo_floor_dbc": jitter.XO_FLOOR_DBC,
        })
        bad = [figure for figure, value in figures.items() if not np.isfinite(value)]
        if bad:
            raise RuntimeError(f"no finite figure for {', '.join(bad)}")
        (self.folder / f"{name}_figures.txt").write_text(
            "".join(f"{figure} = {value:.6g}\n" for figure, value in figures.items()))
        return figures
