"""Jitter at 2.4 GHz from device noise: each source's spectrum through its own transfer, summed at the oscillator."""

import re

import numpy as np

from model import lockcheck, noise

F_REF = 150e6
T_REF = 1 / F_REF
GRID = np.geomspace(1e3, 1e8, 501)

# reference: a stated crystal oscillator, not simulated
XO_FLOOR_DBC = -150.0
XO_CORNER_HZ = 20e3

NAMES = {"ref": "reference", "pump": "pump", "r1": "R1 and control", "divider": "divider and detector edges",
         "osc": "oscillator", "tail_ref": "tail reference", "tail": "tail mirror", "lock_check": "lock check"}


# oscillator

def coil_noise(text, f0, temp_c):
    """Differential noise current (A^2/Hz) of the coil's series loss and substrate branches at f0, and its inductance.

    text is the coil's pi model as netlist/coil.spice holds it.
    """
    def value(pattern):
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise ValueError(f"coil model: no match for {pattern}")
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


def tail_phase(freq, current_psd, sensitivity):
    """Free-running phase PSD (rad^2/Hz) from noise on the tail current.

    The tank's frequency follows the tail current through its swing, sensitivity
    Hz per ampere, so the current noise is frequency noise K^2 S_i, and phase
    noise K^2 S_i / f^2.
    """
    freq, current_psd = noise._spectrum(freq, current_psd, "tail current PSD")
    if not np.isfinite(sensitivity):
        raise ValueError(f"tail sensitivity must be finite, not {sensitivity!r}")
    return sensitivity**2 * current_psd / freq**2


def tail_sensitivity(f_low, f_high, step):
    """Tank frequency per ampere of tail current, from runs with the tail current moved by -step and +step."""
    noise._positive(step=step, f_low=f_low, f_high=f_high)
    return (f_high - f_low) / (2 * step)


def split(total, parts, tolerance=0.05):
    """Each group's share of a total PSD, by the groups' device PSDs.

    The devices must add up to the total within the tolerance, so that no
    source is lost between the groups.
    """
    total = np.asarray(total, dtype=float)
    parts = {name: np.asarray(psd, dtype=float) for name, psd in parts.items()}
    summed = sum(parts.values())
    if (not parts or np.any(total <= 0) or not np.all(np.isfinite(summed))
            or np.any(np.abs(summed / total - 1) > tolerance)):
        raise ValueError("the devices' noise does not add up to the total")
    return {name: total * psd / summed for name, psd in parts.items()}


# detector and pump

def detector(edges, gates, i_source, i_sink, vdd):
    """Reset pulse, pump on-time, edge errors and gain of the detector near lock."""
    reset = 0.5 * (edges["up_width"] + edges["dn_width"])
    offset = noise.static_offset(reset, i_source, i_sink)
    sigma = {edge: noise.edge_sigma(gates[edge][0], gates[edge][1], edges[f"{edge}_slew"], vdd)
             for edge in ("fb", "up", "dn")}
    detector_sigma = np.hypot(sigma["up"], sigma["dn"])
    edge_sigma = np.hypot(sigma["fb"], detector_sigma)
    dead_zone = max(edges["up_rise"], edges["dn_rise"])
    return {"reset": reset, "offset": offset, "share": noise.pump_share(reset, T_REF, offset),
            "divider_sigma": sigma["fb"], "detector_sigma": detector_sigma, "edge_sigma": edge_sigma,
            "dead_zone": dead_zone, "gain": noise.detector_gain(reset, dead_zone, edge_sigma)}


# whole sum

def estimate(system, vdd, pump, edges, gates, control, oscillator, tail, lock_check=None):
    """Jitter at 2.4 GHz (s), each source's share and the output phase PSD of each source on GRID.

    pump holds i_source, i_sink, freq, on_psd and off_psd (A^2/Hz); control is
    (freq, psd) of the open-loop noise on vctrl; oscillator and tail are
    free-running phase PSDs on GRID, tail by name. lock_check, when given, is (t, current)
    of one lock window on vctrl, a periodic error that joins the total and the shares but
    has no PSD.
    """
    edge = detector(edges, gates, pump["i_source"], pump["i_sink"], vdd)
    loop_seen = noise.with_detector_gain(system, edge["gain"])

    # the units reach the output for a share of each period; between pulses only the
    # off state's noise does, which the replica's path through its capacitor can set
    pump_psd = (edge["share"] * noise.resample(pump["freq"], pump["on_psd"], GRID)
                + (1 - edge["share"]) * noise.resample(pump["freq"], pump["off_psd"], GRID))
    sources = {
        "ref": ("reference", noise.crystal(GRID, XO_FLOOR_DBC, XO_CORNER_HZ)),
        "pump": ("pump", pump_psd),
        "r1": ("control", noise.resample(*control, GRID)),
        "divider": ("reference", noise.edge_jitter(GRID, edge["edge_sigma"], F_REF)),
        "osc": ("oscillator", oscillator),
    }
    sources.update({name: ("oscillator", psd) for name, psd in tail.items()})
    psds = noise.output_psd(loop_seen, GRID, sources)
    total, shares = noise.budget(GRID, psds)
    if lock_check is not None:
        total, shares = lockcheck.with_periodic(total, shares, "lock_check",
                                                lockcheck.clock_jitter(*lock_check, loop_seen))
    return total, shares, psds, edge
