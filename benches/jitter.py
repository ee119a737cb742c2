#!/usr/bin/env python3
"""Jitter estimate of odilc from device noise; the model bench calls it, and main() runs it alone."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import loop, measure, ngspice, noise  # noqa: E402

COIL = ROOT / "netlist" / "coil.spice"
CELLS = ("vco", "bank", "cmldiv", "cp", "vrbias", "lpf", "tspc16", "pfd")

F_REF = 150e6
T_REF = 1 / F_REF
TARGET_HZ = 4.8e9
LOCK_V = 0.85

# Icp = (8 + code) * Iu * (VDD / 1.8) * (12 kohm / R1), as the model bench builds its loops
UNIT_A = 14e-6
R1_DESIGN = 12e3
VDD_DESIGN = 1.8

# reference: a stated crystal oscillator, not simulated
XO_FLOOR_DBC = -150.0
XO_CORNER_HZ = 20e3

# oscillator runs
PRE_CODE = 8
PRE_STEPS = 50
PRE_RUN_S = 4e-9
STEP_HZ = 47e6
STEPS = 200
SETTLE_S = 3e-9
KICKS = 24
KICK_CYCLES = 8
KICK_CHARGE = 10e-15
KICK_WIDTH = 4e-12

# block runs
NOISE_FROM = 1e3
NOISE_TO = 1e9
EDGE_NOISE_TO = 1e11
EDGE_NOISE_AT = 1e9
DEVICES_AT = 1e5
SHUNT = "1e9"

GRID = np.geomspace(1e3, 1e8, 501)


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


def device_shares(path):
    """Each transistor's share of an ASCII raw file's noise at its first frequency, largest first."""
    lines = path.read_text().splitlines()
    try:
        names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:lines.index("Values:")]]
    except (ValueError, IndexError) as error:
        raise RuntimeError(f"{path} is not an ASCII raw file") from error
    values = " ".join(lines[lines.index("Values:") + 1:]).split()[1:len(names) + 1]
    if len(values) != len(names):
        raise RuntimeError(f"{path} is cut short")
    density = dict(zip(names, (float(value) ** 2 for value in values)))
    devices = {name.removeprefix("onoise.m."): value for name, value in density.items()
               if re.fullmatch(r"onoise\.m\.[^#]*\.msky130_fd_pr__[np]fet_01v8\w*", name)}
    total = sum(devices.values())
    if not total > 0:
        raise RuntimeError(f"{path} holds no device noise")
    ranked = sorted(devices.items(), key=lambda item: -item[1])
    return [(name.split(".msky130")[0], 100 * value / total) for name, value in ranked]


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
vref ref_src 0 pulse({vdd} 0 1n 100p 100p {T_REF / 2 - 100e-12:.4e} {T_REF:.4e})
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

def osc_deck(title, code, lock_v, body, control, klu=True):
    band = "\n".join(f"vd{k} d{k} 0 {{vdd*{int(code > k)}}}" for k in range(16))
    return head(title) + f""".include {COIL}
vddvco vddvco 0 {{vdd}}
vddbank vddbank 0 {{vdd}}
vdddiv vdddiv 0 {{vdd}}
ven en 0 {{vdd}}
vctrl vctrl 0 {lock_v}
ibvco ibias 0 50u
ibdiv vdddiv divbias 50u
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


def osc_frequency(folder, code, lock_v):
    step = 1 / (TARGET_HZ * PRE_STEPS)
    control = f"tran {step:.4e} {PRE_RUN_S:.4e} 0 {step:.4e}\nwrdata pre_{code}.txt v(p) v(n)"
    run(folder, f"jitter_osc_pre{code}", osc_deck("odilc oscillator pre-run", code, lock_v, TANK, control))
    data = ngspice.read_wrdata(folder / f"pre_{code}.txt", ["time", "v(p)", "v(n)"])
    return measure.frequency(data["time"], data["v(p)"] - data["v(n)"], 0.0, t_start=PRE_RUN_S * 0.6)


def band_code(folder, lock_v, tries=3):
    """Band code nearest 4.8 GHz at the lock voltage; frequency falls as the code rises."""
    freqs = {PRE_CODE: osc_frequency(folder, PRE_CODE, lock_v)}
    code, step = PRE_CODE, STEP_HZ
    for _ in range(tries - 1):
        guess = int(np.clip(round(code + (freqs[code] - TARGET_HZ) / step), 0, 16))
        if guess in freqs:
            break
        freqs[guess] = osc_frequency(folder, guess, lock_v)
        step = (freqs[code] - freqs[guess]) / (guess - code)
        if not step > 0:
            raise RuntimeError(f"band codes {code} and {guess} do not step the frequency down")
        code = guess
    code = min(freqs, key=lambda c: abs(freqs[c] - TARGET_HZ))
    return code, freqs[code]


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


def osc_noise(folder, code, lock_v, bias, f0):
    """Differential short-circuit noise current of the core, bank and divider input at each bias point.

    The coil is left out because its inductance shorts p to n at DC; its loss is added from its model.
    """
    body = ("vfp p 0 0 ac 1\nvfn n 0 0\nvft ct_tail 0 0\n"
            "hp sp 0 vfp 1\nhn sn 0 vfn 1\n")
    lines = []
    for k, (vp, vn, vct) in enumerate(bias):
        lines += [f"alter vfp dc={vp:.6f}", f"alter vfn dc={vn:.6f}", f"alter vft dc={vct:.6f}",
                  "noise v(sp,sn) vfp dec 2 1e5 1e7", "setplot previous",
                  f"wrdata low_{k}.txt onoise_spectrum",
                  f"noise v(sp,sn) vfp lin 2 {f0:.6e} {1.001 * f0:.6e}", "setplot previous",
                  f"wrdata high_{k}.txt onoise_spectrum"]
    run(folder, "jitter_osc_noise", osc_deck("odilc oscillator noise at points of the cycle", code, lock_v,
                                             body, "\n".join(lines), klu=False))
    white, flicker = [], []
    for k in range(len(bias)):
        _, high = spectrum(folder / f"high_{k}.txt")
        freq, low = spectrum(folder / f"low_{k}.txt")
        # i_p - i_n carries twice the differential current that a kick from n to p injects
        white.append(high[0] / 4)
        flicker.append(noise.flicker_coefficient(freq, low / 4))
    return np.array(white), np.array(flicker)


def coil_noise(f0, temp_c):
    """Differential noise current of the coil's series loss and substrate branches at f0."""
    text = COIL.read_text()

    def value(pattern):
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise RuntimeError(f"{COIL.name}: no match for {pattern}")
        return float(match.group(1).replace("n", "e-9").replace("f", "e-15"))

    half = value(r"^lhalf_p\s+\S+\s+\S+\s+([\d.]+n)")
    coupling = value(r"^kcoil\s+\S+\s+\S+\s+([\d.]+)")
    r_loss = value(r"^rloss_p\s+\S+\s+\S+\s+\S+\s+r=([\d.]+)")
    tc1 = value(r"tc1=([\d.]+)")
    tnom = value(r"tnom=([\d.]+)")
    c_ox = value(r"^cox_p\s+\S+\s+\S+\s+([\d.]+f)")
    r_sub = value(r"^rsub_p\s+\S+\s+\S+\s+([\d.]+)")

    inductance = 2 * half * (1 + coupling)
    series = 2 * r_loss * (1 + tc1 * (temp_c - tnom))
    omega = 2 * np.pi * f0
    loss = noise.resistor(series, temp_c) / (series**2 + (omega * inductance) ** 2)
    to_ground = noise.resistor(r_sub, temp_c) * (omega * c_ox) ** 2 / (1 + (omega * c_ox * r_sub) ** 2)
    return loss + 2 * to_ground / 4, inductance


def oscillator(folder, lock_v, temp_c):
    code, f_pre = band_code(folder, lock_v)
    times, waves = isf_runs(folder, code, lock_v, 1 / f_pre)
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
    white, flicker = osc_noise(folder, code, lock_v, bias, f0)
    coil, inductance = coil_noise(f0, temp_c)
    white = white + coil

    swing = 0.5 * np.ptp(vd[t > SETTLE_S])
    q_max = swing / ((2 * np.pi * f0) ** 2 * inductance)
    psd = noise.oscillator(GRID, phases, isf, white, flicker)
    figures = {"osc_code": code, "osc_f_ghz": f0 / 1e9, "swing_v": swing,
               "isf_rms": noise.isf_rms(phases, isf) * q_max, "isf_settle_pct": settle,
               "osc_pn_1mhz_dbc": float(noise.ssb_dbc(noise.oscillator(1e6, phases, isf, white, flicker))[0])}
    np.savetxt(folder / "isf.txt", np.column_stack([phases, isf, white, flicker, bias]),
               header="phase_rad isf_rad_per_c white_a2_hz flicker_a2 v_p v_n v_ct")
    return psd, figures


# whole estimate

def pump_code_of(loop_model, vdd):
    scale = UNIT_A * (vdd / VDD_DESIGN) * (R1_DESIGN / loop_model.r1)
    code = round(loop_model.icp / scale - 8)
    if not 0 <= code <= 15:
        raise ValueError(f"Icp {loop_model.icp * 1e6:.1f} uA is no pump code at {vdd} V")
    return code


class DeviceNoise:
    """The device runs of one corner, made once; each loop then costs a pump run at its code and the sum."""

    def __init__(self, folder, vdd):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        ngspice.require_cells(setting("SIGNOFF_NETLIST"), CELLS)
        temp_c = float(setting("SIGNOFF_TEMP"))

        self.lpf = filter_noise(self.folder, LOCK_V)
        self.edges = edge_transient(self.folder, vdd)
        self.edge_gates = edge_noise(self.folder, vdd)
        self.osc_psd, self.osc_figures = oscillator(self.folder, LOCK_V, temp_c)
        self.pumps = {}

    def pump(self, code):
        if code not in self.pumps:
            folder = self.folder / f"pump_{code}"
            folder.mkdir(exist_ok=True)
            self.pumps[code] = pump_noise(folder, self.vdd, code, LOCK_V)
        return self.pumps[code]

    def estimate(self, loop_model, name="jitter", code=None):
        """Jitter at 2.4 GHz with each source's share; writes NAME_figures.txt and NAME_phase_noise.txt."""
        if code is None:
            code = pump_code_of(loop_model, self.vdd)
        pump, pump_freq, pump_psd, pump_off_psd = self.pump(code)
        edges, gates = self.edges, self.edge_gates

        # detector: reset pulse, static offset from the pump's mismatch, dead zone
        reset = 0.5 * (edges["up_width"] + edges["dn_width"])
        offset = noise.static_offset(reset, pump["i_source"], pump["i_sink"])
        share = noise.pump_share(reset, T_REF, offset)
        sigma = {edge: noise.edge_sigma(gates[edge][0], gates[edge][1], edges[f"{edge}_slew"], self.vdd)
                 for edge in ("fb", "up", "dn")}
        detector_sigma = np.sqrt(sigma["up"] ** 2 + sigma["dn"] ** 2)
        edge_sigma = np.sqrt(sigma["fb"] ** 2 + detector_sigma**2)
        dead_zone = max(edges["up_rise"], edges["dn_rise"])
        gain = noise.detector_gain(reset, dead_zone, edge_sigma)
        system = noise.with_detector_gain(loop_model, gain)

        sources = {
            "ref": ("reference", noise.crystal(GRID, XO_FLOOR_DBC, XO_CORNER_HZ)),
            # the units reach the output for a share of each period; between pulses only the
            # off state's noise does, which the replica's path through its capacitor can set
            "pump": ("pump", share * noise.resample(pump_freq, pump_psd, GRID)
                     + (1 - share) * noise.resample(pump_freq, pump_off_psd, GRID)),
            "r1": ("control", noise.resample(*self.lpf, GRID)),
            "divider": ("reference", noise.edge_jitter(GRID, edge_sigma, F_REF)),
            "osc": ("oscillator", self.osc_psd),
        }
        psds = noise.output_psd(system, GRID, sources)
        total, shares = noise.budget(GRID, psds)

        table = np.column_stack([GRID] + [noise.ssb_dbc(psds[source], divide=2) for source in psds]
                                + [noise.ssb_dbc(sum(psds.values()), divide=2)])
        np.savetxt(self.folder / f"{name}_phase_noise.txt", table,
                   header="frequency_hz " + " ".join(f"{source}_dbc" for source in psds) + " total_dbc"
                          f"  (L(f) at 2.4 GHz; jitter {total * 1e12:.4f} ps rms)")

        figures = {"jitter_ps": total * 1e12}
        figures.update({f"jitter_{source}_pct": part for source, part in shares.items()})
        figures.update(self.osc_figures)
        figures.update({
            "kvco_mhz_v": loop_model.kvco / 1e6, "pump_code": code, "pump_bias_ua": pump["i_bias"] * 1e6,
            "pump_source_ua": pump["i_source"] * 1e6, "pump_sink_ua": pump["i_sink"] * 1e6,
            "pump_share_pct": 100 * share, "reset_ps": reset * 1e12, "offset_ps": offset * 1e12,
            "dead_zone_ps": dead_zone * 1e12, "detector_gain": gain,
            "divider_edge_fs": sigma["fb"] * 1e15, "detector_edge_fs": detector_sigma * 1e15,
            "xo_floor_dbc": XO_FLOOR_DBC,
        })
        bad = [figure for figure, value in figures.items() if not np.isfinite(value)]
        if bad:
            raise RuntimeError(f"no finite figure for {', '.join(bad)}")
        (self.folder / f"{name}_figures.txt").write_text(
            "".join(f"{figure} = {value:.6g}\n" for figure, value in figures.items()))
        return figures


def estimate(folder, loop_model, vdd):
    """Jitter at 2.4 GHz from device noise at this corner, with each source's share; an estimate."""
    return DeviceNoise(folder, vdd).estimate(loop_model)


def main():
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    vdd = float(setting("SIGNOFF_VDD"))
    figures = estimate(folder, loop.Loop(), vdd)
    top = next(folder.glob("pump_*/pump_devices.txt")).read_text().splitlines()[1:4]
    print(f"pump noise at {DEVICES_AT / 1e3:g} kHz by device (percent): {', '.join(top)}")
    print(f"corner: {setting('SIGNOFF_CORNER')}, {vdd} V, {setting('SIGNOFF_TEMP')} C; "
          f"loop of model/loop.py's nominal figures; reference stated as {XO_FLOOR_DBC:g} dBc/Hz "
          f"with a 1/f^3 corner at {XO_CORNER_HZ / 1e3:g} kHz; device noise from .noise, so an estimate")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
