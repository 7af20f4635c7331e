import json
import math
import os
import re
import resource
import sys

import numpy as np

from common import (BAND, CLOCK_PERIOD, CODES, F0, LEVELS, LOOSE_RELTOL, PORTS, ROOT, TONE_DBM, code_alters,
                    corner, decision_offset, detector_fixture, figure, fixture, level_gain_sweep, run,
                    source_emf, tank_resonances, tone_source)
from meas import sparam, tone, wrdata
from model import fit
from model import run as envelope

# The gain equation is fitted on four codes spread evenly over the bank, so that both
# skirts and the top of the curve are pinned wherever the best code lies (3 at ss, 11
# at ff). The twelve codes between them, the best code among them, then test its form.
# Each of the four takes the capacitance of its own resonance: the least-squares bank
# misses those by up to 17 fF at codes 0 and 15, which at ss drove gsw to its bound.
FIT_CODES = (0, 5, 10, 15)

# S-parameters on 10 MHz steps, 2.44 GHz among them
BAND_POINTS = 9
# 10 MHz steps find the resonances within 0.1 MHz of span's 3 MHz steps
TANK_POINTS = 301

# POWER SWEEP AT THE BEST CODE
# Reduced from comp: five levels and 4 ns from the operating point. At tt, against
# comp's eleven levels over 8 ns, asat moved by 0.7% and prapp by 3%. A 10 ps step
# read the gain 0.12 dB low, so the step stays at 5 ps.
POWER_DBM = (-24, -16, -12, -8, -4)
POWER_STOP = 4e-9
POWER_PERIODS = 4
POWER_STEP = 5e-12

# DETECTOR TRANSFER
# One reset and one sample window at each T amplitude, read 2 ns after SA opens. The
# amplitudes are taken against T at the tone on the best code, because the search
# sees no larger one and the follower flattens above it at ss_cold. A 40 ps step at
# reltol 1e-3 halves the run against 20 ps at 1e-4 and moved the held levels by
# 1.7 mV at most and the slope at 0.7 V by 1%.
TRANSFER_SPREAD = (0.6, 0.75, 0.9, 1.05)
TRANSFER_START = 10e-9
TRANSFER_HOLD = 2.5e-9
TRANSFER_STEP = 40e-12
TRANSFER_RELTOL = LOOSE_RELTOL
# small-signal admittances of the held node
SWITCH_FREQUENCY = 1e6

# OFFSET
# The offset bench's sampling run at 40 ps and reltol 1e-3, and 9 trials in place of
# 11, moved F - S by 0.05 mV at most over the 10 seeds (the bracket is 0.078 mV).
OFFSET_STEP = 40e-12
OFFSET_TRIALS = 9

# CALIBRATION ON THE MODEL
ENABLE = 100e-9
HOLD = 2e-6
# The tone's level at the driver input is a bench value, so the search is run again 6 dB
# either side of it. The detector is fitted only around T at the bench tone, so at these
# levels it runs on the fit's extrapolation.
TONE_LOW_DBM = -18.0
TONE_HIGH_DBM = -6.0


def timed(part, function, *args, **kwargs):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = function(*args, **kwargs)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"# part {part}: {seconds:.1f} CPU s")
    return result


def tank_amplitude(parameters, s21_db, dbm):
    """T amplitude of the model at a code of small-signal S21 s21_db, tone of dbm incident."""
    linear = 10 ** (s21_db / 20) * source_emf(dbm) / 2
    smoothness = parameters["prapp"]
    output = linear / (1 + (linear / parameters["asat"]) ** (2 * smoothness)) ** (0.5 / smoothness)
    return parameters["ktank"] * output


def model_levels(setting, parameters, code):
    """Small-signal S21 of the model in dB at one code and every output level."""
    result = {}
    for level in LEVELS:
        gains = envelope.gains(setting, parameters, [code], level, name=f"model_gains_level{level}")
        result[level] = float(gains[code]["s21"])
    return result


def tank_coil():
    """Lt of the top level at this corner's coil spread."""
    found = re.search(r"^XLt\s+\S+\s+\S+\s+\S+\s+coil\s+l=([0-9.]+)n\b",
                      (ROOT / "ip" / "parlo.sp").read_text(), re.MULTILINE | re.IGNORECASE)
    if found is None:
        sys.exit("the tank coil XLt was not found in ip/parlo.sp")
    try:
        spread = float(os.environ["SIGNOFF_LSPREAD"])
    except (KeyError, ValueError):
        sys.exit("SIGNOFF_LSPREAD is not set to a number")
    return float(found.group(1)) * 1e-9 * spread


# TRANSISTOR SWEEPS

def s_parameters(setting):
    lines = [fixture("parlo model: two-port at every bank code", setting, PORTS), ".control\n"]
    for code in CODES:
        lines.append(code_alters(code, setting["vdd"]) + "\n")
        lines.append(f"sp lin {BAND_POINTS} {BAND[0]} {BAND[1]}\nlet Rbase = 50\n")
        lines.append(f"wrs2p model_code{code}.s2p\n")
    lines.append(".endc\n.end\n")
    run(setting, "model_sparam", "".join(lines))

    result = {}
    for code in CODES:
        network = sparam.read(setting["dir"] / f"model_code{code}.s2p")
        carrier = int(np.argmin(np.abs(network.f - F0)))
        if abs(network.f[carrier] - F0) > 1.0:
            sys.exit(f"code {code}: no point at {F0 / 1e9} GHz in the S-parameter sweep")
        result[code] = {
            "s21": complex(network.s[carrier, 1, 0]),
            "s11": complex(network.s[carrier, 0, 0]),
            "s22": complex(network.s[carrier, 1, 1]),
            "s11_band": sparam.worst_db(network, "S11", *BAND),
            "s22_band": sparam.worst_db(network, "S22", *BAND),
        }
    return result


def power_sweep(setting, code, levels=POWER_DBM, stop=POWER_STOP, periods=POWER_PERIODS, step=POWER_STEP,
                name="model_power"):
    """RFOUT and T amplitudes at each input level, one transient a level from the operating point."""
    names = ["v(rfout)", "v(x1.t)"]
    deck = [fixture(f"parlo model: single tone at code {code}", setting, tone_source(levels[0]), code,
                    LOOSE_RELTOL),
            ".control\nsave " + " ".join(names) + "\nset wr_singlescale\nset wr_vecnames\n"]
    for level in levels:
        deck.append(f"alter @vs[sin] = [ 0 {source_emf(level):.6g} {F0} 0.5e-9 ]\n")
        deck.append(f"tran {step:.6e} {stop:.6e} 0 {step:.6e}\n")
        deck.append(f"wrdata {name}{-level}.txt " + " ".join(names) + "\n")
    deck.append(".endc\n.end\n")
    run(setting, name, "".join(deck))

    result = []
    for level in levels:
        data = wrdata.read(setting["dir"] / f"{name}{-level}.txt", names)
        window = (stop - periods / F0, stop)
        result.append({
            "level": level,
            # the incident wave, as the model's ain
            "input": source_emf(level) / 2,
            "output": tone.amplitude(data["time"], data["v(rfout)"], F0, *window),
            "tank": tone.amplitude(data["time"], data["v(x1.t)"], F0, *window),
        })
    return result


def transfer(setting, peaks, step=TRANSFER_STEP, reltol=TRANSFER_RELTOL):
    """VA held after one reset and one sample window at each T amplitude."""
    half = CLOCK_PERIOD / 2
    length = half + CLOCK_PERIOD + TRANSFER_HOLD
    starts = [TRANSFER_START + index * length for index in range(len(peaks))]
    events = [(0.0, 0, 0, 0, 0)]
    envelope_points = [(0.0, peaks[0])]
    for start, peak in zip(starts, peaks):
        events += [(start, 1, 1, 0, 0), (start + half, 0, 1, 0, 0),
                   (start + half + CLOCK_PERIOD, 0, 0, 0, 0)]
        # the amplitude moves while the reset holds the detector
        envelope_points += [(start, envelope_points[-1][1]), (start + 1e-9, peak)]
    stop = starts[-1] + length
    source = "\n".join([
        f"Vcarrier carrier 0 sin(0 1 {F0} 0)",
        "Venvelope envelope 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in envelope_points) + ")",
        f"Bt tone 0 v = {setting['vdd']} + v(envelope) * v(carrier)",
    ])
    names = ["v(va)", "v(t)"]
    lines = detector_fixture("parlo model: detector transfer", setting, source, events, reltol)
    lines += [".ic v(va)=0.3 v(vb)=0.3", ".control", "save " + " ".join(names),
              f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata model_transfer.txt " + " ".join(names), ".endc", ".end", ""]
    run(setting, "model_transfer", "\n".join(lines))
    data = wrdata.read(setting["dir"] / "model_transfer.txt", names)
    time, held = data["time"], data["v(va)"]

    def trace(start, end):
        inside = (time >= start) & (time <= end)
        return time[inside], held[inside]

    windows = []
    for start in starts:
        opened = start + half + CLOCK_PERIOD
        read = opened + TRANSFER_HOLD - 0.5e-9
        windows.append({
            # T amplitude over the last 20 periods of the sample window
            "tank": tone.amplitude(time, data["v(t)"], F0, opened - 20 / F0, opened),
            "held": float(np.interp(read, time, held)),
            "reset": trace(start, start + half),
            "settle": trace(start + half, opened),
        })
    return windows


def switch(setting):
    """Admittance at VA with SA open and closed, and the detector node's impedance."""
    lines = detector_fixture("parlo model: sampling switch small-signal", setting,
                             f"Vt tone 0 {setting['vdd']}", [(0.0, 0, 0, 0, 0)])
    lines += ["Iva 0 va dc 0 ac 1", "Idet 0 xsense.xdet.d dc 0 ac 0", ".control",
              f"ac lin 1 {SWITCH_FREQUENCY} {SWITCH_FREQUENCY}",
              'let open_re = real(v(va))', 'let open_im = imag(v(va))',
              'echo "open $&open_re $&open_im"',
              "alter @iva[acmag] = 0", "alter @idet[acmag] = 1",
              f"ac lin 1 {SWITCH_FREQUENCY} {SWITCH_FREQUENCY}",
              'let node_re = real(v(xsense.xdet.d))', 'let node_im = imag(v(xsense.xdet.d))',
              'echo "node $&node_re $&node_im"',
              "alter @iva[acmag] = 1", "alter @idet[acmag] = 0",
              f"alter @vsa[pwl] = [ 0 {setting['vdd']} ]",
              f"ac lin 1 {SWITCH_FREQUENCY} {SWITCH_FREQUENCY}",
              'let closed_re = real(v(va))', 'let closed_im = imag(v(va))',
              'echo "closed $&closed_re $&closed_im"', ".endc", ".end", ""]
    log = run(setting, "model_switch", "\n".join(lines))
    values = {}
    for key in ("open", "node", "closed"):
        found = re.findall(rf"^{key} (\S+) (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            sys.exit(f"the {key} impedance of the sampling switch was not printed once")
        values[key] = complex(float(found[0][0]), float(found[0][1]))
    return fit.switch(SWITCH_FREQUENCY, 1 / values["open"], 1 / values["closed"], values["node"])


def main():
    setting = corner()
    vdd = setting["vdd"]

    # SWEEPS
    inductance = tank_coil()
    network = timed("sparam", s_parameters, setting)
    transistor = {code: 20 * math.log10(abs(network[code]["s21"])) for code in CODES}
    best = sparam.best([transistor[code] for code in CODES])
    level_s21 = timed("levels", level_gain_sweep, setting, "model_levels", vdd, best)
    resonance = timed("tank", tank_resonances, setting, "model_tank", TANK_POINTS)
    power = timed("power", power_sweep, setting, best)
    at_tone = next(point for point in power if point["level"] == TONE_DBM)
    peaks = [at_tone["tank"] * factor for factor in TRANSFER_SPREAD]
    windows = timed("transfer", transfer, setting, peaks)
    sampling = timed("switch", switch, setting)
    decision = timed("offset", decision_offset, setting, name="model_offset", step=OFFSET_STEP,
                     trials=OFFSET_TRIALS, reltol=LOOSE_RELTOL)

    # FIT
    try:
        bank = fit.bank(resonance, inductance)
        capacitance = {code: fit.capacitance(bank, code) for code in CODES}
        gain = fit.gain(FIT_CODES, [network[code]["s21"] for code in FIT_CODES], bank["swept"])
        compression = fit.rapp([point["input"] for point in power],
                               [point["output"] for point in power])
        ktank = at_tone["tank"] / at_tone["output"]
        tone_window = min(windows, key=lambda window: abs(window["tank"] - at_tone["tank"]))
        detector = fit.detector([window["tank"] for window in windows],
                                [window["held"] for window in windows],
                                settle=tone_window["settle"], reset=tone_window["reset"],
                                sampling_tau=sampling["ron"] * sampling["csamp"])
        comparator = {"voff": decision["signed"], "vwidth": decision["bracket"]}
        reflections = {key: {code: 20 * math.log10(abs(network[code][key])) for code in CODES}
                       for key in ("s11", "s22")}
        matching = fit.match(CODES, reflections["s11"], reflections["s22"], capacitance,
                             s22={code: network[code]["s22"] for code in CODES})
        output_levels = fit.levels(level_s21)
        parameters = fit.params(vdd, bank, gain, compression, ktank, detector, sampling, comparator,
                                matching, output_levels)
    except ValueError as error:
        sys.exit(f"fit failed: {error}")
    (setting["dir"] / "params.json").write_text(json.dumps(parameters, indent=1) + "\n")

    print(f"# Lt {inductance * 1e9:.3f} nH, best code on transistors {best}")
    for code in CODES:
        print(f"# code {code:2d}  resonance {resonance[code] / 1e9:.4f} GHz"
              f"  C {bank['swept'][code] * 1e12:.4f} pF (fitted {capacitance[code] * 1e12:.4f})"
              f"  S21 {transistor[code]:6.2f} dB  S11 {network[code]['s11_band']:6.2f}"
              f"  S22 {network[code]['s22_band']:6.2f} dB in band")
    middle = bank["swept"][8]
    print(f"# lsb fitted {bank['lsb'] * 1e15:.2f} fF ({100 * bank['lsb'] / middle:.2f} % of C at code 8),"
          f" swept mean step {bank['step'] * 1e15:.2f} fF ({100 * bank['step'] / middle:.2f} %)")
    print("# bit weights " + ", ".join(f"cb{bit} {bank[f'cb{bit}'] * 1e15:.1f} fF" for bit in range(4))
          + f", cfix {bank['cfix'] * 1e12:.4f} pF, rms {bank['rms'] * 1e15:.2f} fF")
    print(f"# gain fit on codes {list(FIT_CODES)}: g0 {gain['g0']:.4f}, q0 {gain['q0']:.4f},"
          f" c0 {gain['c0'] * 1e12:.4f} pF, gsw {gain['gsw']:.5f}, residual {gain['residual_db']:.4f} dB")
    if gain["bounded"]:
        print(f"# gain fit held at the bound of {', '.join(gain['bounded'])}")
    for point in power:
        print(f"# input {point['level']:5.1f} dBm  RFOUT {point['output']:.4f} V  T {point['tank']:.4f} V")
    print(f"# Rapp: gain {compression['gain']:.4f}, asat {compression['asat']:.4f} V,"
          f" prapp {compression['prapp']:.4f}, residual {compression['residual_db']:.4f} dB;"
          f" ktank {ktank:.4f}")
    for window in windows:
        print(f"# T {window['tank']:.4f} V  VA held {window['held']:.4f} V")
    print(f"# detector: vdet0 {detector['vdet0']:.4f} V, kdet {detector['kdet']:.4f},"
          f" kdet2 {detector['kdet2']:.4f} /V, residual {1e3 * detector['residual_v']:.3f} mV;"
          f" taudet {detector['taudet'] * 1e9:.3f} ns, vrst {detector['vrst']:.4f} V,"
          f" taurst {detector['taurst'] * 1e9:.3f} ns")
    print(f"# switch: csamp {sampling['csamp'] * 1e12:.4f} pF, ron {sampling['ron']:.0f} ohm,"
          f" roff {sampling['roff']:.3g} ohm")
    print(f"# offset run: T {decision['tone']:.3f} V, VA {decision['held_a']:.4f} V,"
          f" VB {decision['held_b']:.4f} V, F {1e3 * decision['flip']:.4f} mV,"
          f" S {1e3 * decision['residual']:.4f} mV, found to {1e3 * decision['bracket']:.4f} mV")
    print(f"# match: s11a {matching['s11a']:.3f} dB, s11b {matching['s11b']:.4f} dB a code,"
          f" r22 {matching['r22']:.4f}, q22 {matching['q22']:.4f}, c22 {matching['c22'] * 1e12:.4f} pF,"
          f" residuals {matching['s11_residual_db']:.3f} and {matching['s22_residual_db']:.3f} dB")
    print(f"# levels at code {best}: " + ", ".join(f"{level} {level_s21[level]:.3f}" for level in LEVELS)
          + f" dB; level 7 of the two-port sweep {transistor[best]:.3f} dB")
    print("# level gains " + ", ".join(f"gl{level} {output_levels[f'gl{level}']:+.3f}" for level in LEVELS[:-1])
          + " dB")

    # MODEL AGAINST TRANSISTORS
    own = fit.s21_db(parameters)
    own_code, own_error = fit.disagreement(own, transistor)
    print(f"# fit's own S21: largest difference {own_error:+.4f} dB at code {own_code}")

    model = timed("model gains", envelope.gains, setting, parameters)
    if sorted(model) != list(CODES):
        sys.exit(f"the model gave S21 at codes {sorted(model)}")
    model_s21 = {code: float(model[code]["s21"]) for code in CODES}
    for code in CODES:
        print(f"# code {code:2d}  model against transistors:"
              f" S21 {model_s21[code]:6.2f} / {transistor[code]:6.2f}"
              f"  S11 {float(model[code]['s11']):6.2f} / {reflections['s11'][code]:6.2f}"
              f"  S22 {float(model[code]['s22']):6.2f} / {reflections['s22'][code]:6.2f} dB")
    with (setting["dir"] / "codes.csv").open("w") as table:
        table.write("code,s21_transistor_db,s21_model_db\n")
        for code in CODES:
            table.write(f"{code},{transistor[code]:.4f},{model_s21[code]:.4f}\n")
    error_code, error = fit.disagreement(model_s21, transistor)
    print(f"# model S21 less transistors, largest {error:+.4f} dB at code {error_code}")
    model_best = sparam.best([model_s21[code] for code in CODES])

    # OUTPUT LEVELS AT THE TRANSISTORS' BEST CODE
    model_level_s21 = timed("model levels", model_levels, setting, parameters, best)
    for level in LEVELS:
        print(f"# level {level}  model against transistors at code {best}:"
              f" S21 {model_level_s21[level]:6.2f} / {level_s21[level]:6.2f} dB")
    level_error_at, level_error = fit.disagreement(model_level_s21, level_s21)
    print(f"# model S21 less transistors over the levels, largest {level_error:+.4f} dB at level {level_error_at}")

    calibrated = timed("model calibration", envelope.calibrate, setting, parameters, tone_dbm=TONE_DBM,
                       enable=ENABLE, hold=HOLD)
    code = calibrated["code"]
    if code not in model_s21:
        sys.exit(f"the model's calibration held code {code!r}")
    print(f"# model best code {model_best}, held code {code}; transistors: best {best},"
          f" S21 {transistor[best]:.3f} dB, at the held code {transistor[code]:.3f} dB,"
          f" loss {transistor[best] - transistor[code]:.4f} dB")
    oip3 = timed("model two-tone", envelope.oip3_dbm, setting, parameters, model_best)

    # OTHER TONE LEVELS AND NO TONE
    # gains() is small-signal and the model compresses after the code's gain, so the best
    # code is the same at every level and each loss is read as loss_db is.
    held = {}
    for label, level in (("low", TONE_LOW_DBM), ("high", TONE_HIGH_DBM), ("silent", None)):
        part = "no tone" if level is None else f"tone {level:.0f} dBm"
        result = timed(f"model calibration, {part}", envelope.calibrate, setting, parameters,
                       tone_dbm=level, enable=ENABLE, hold=HOLD, name=f"model_calibrate_{label}")
        if result["code"] not in model_s21:
            sys.exit(f"the model's calibration with {part} held code {result['code']!r}")
        held[label] = result
        done = "none" if result["done_us"] is None else f"{result['done_us']:.4f} us"
        if level is None:
            print(f"# no tone (source at 0 V): held code {result['code']}, DONE {done},"
                  f" comparator offset {1e3 * parameters['voff']:+.4f} mV")
            continue
        peak = tank_amplitude(parameters, model_s21[model_best], level)
        print(f"# tone {level:.0f} dBm: held code {result['code']}, DONE {done},"
              f" loss {model_s21[model_best] - model_s21[result['code']]:.4f} dB;"
              f" model T at the best code {peak:.4f} V, detector fitted from"
              f" {min(window['tank'] for window in windows):.4f} to"
              f" {max(window['tank'] for window in windows):.4f} V")

    figure("loss_db", model_s21[model_best] - model_s21[code])
    figure("err_db", abs(error))
    figure("level_err_db", abs(level_error))
    figure("oip3_dbm", oip3)
    figure("code", code)
    figure("offset_mv", 1e3 * decision["signed"])
    figure("loss_low_db", model_s21[model_best] - model_s21[held["low"]["code"]])
    figure("loss_high_db", model_s21[model_best] - model_s21[held["high"]["code"]])
    # printed last, so that a calibration without DONE still shows the rest
    figure("done_us", calibrated["done_us"])


if __name__ == "__main__":
    main()
