#!/usr/bin/env python3
"""Varactor, vvar reference and frequency-plan characterisation runs."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "measure"))
sys.path.insert(0, ROOT)
from corners import CORNERS, header
from model.bench import fixed_loads
from var_ceff import fundamental
from waveform import MeasureError, settled_oscillation

F_TANK = 2.44e9
VTUNE_SWEEP = [0.2, 0.4167, 0.6333, 0.85, 1.0667, 1.2833, 1.5]
JOBS = 2
TIMEOUT = 1800


class CharError(Exception):
    pass


# running

# leaf cells of the macro and the tank inductor, as signoff supplies them to its benches
CELLS = ["gotailless_vco", "vco_core", "vco_bias_dac", "vco_inductor", "vco_varactor", "vco_vref",
         "vco_bank", "vco_buffer"]


def expand(path, substitutions, netlist, replaced, seen):
    """Lines of a deck below its title, with the bench's own includes written in place.

    An include of the macro brings in every leaf cell, as signoff does for its benches, and a
    netlist included twice is kept once.
    """
    folder = os.path.dirname(path)
    with open(path) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines:
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match:
            target = os.path.normpath(os.path.join(folder, match.group(1)))
            name = os.path.basename(target)
            if name in replaced:
                body.append(replaced[name])
                continue
            if os.path.dirname(target) == os.path.join(ROOT, "netlist"):
                cells = CELLS if name == "gotailless_vco.sp" else [name[:-3]]
                for cell in cells:
                    if cell not in seen:
                        seen.add(cell)
                        body.append(f".include {os.path.join(netlist, cell + '.sp')}")
                continue
            if os.path.dirname(target) == os.path.join(ROOT, "bench"):
                body += expand(target, substitutions, netlist, replaced, seen)
                continue
            line = f".include {target}"
        for key, value in substitutions.items():
            line = line.replace(f"@{key}@", value)
        body.append(line)
    return body


def render(deck, params, substitutions, netlist, replaced=None):
    path = os.path.normpath(os.path.join(HERE, deck))
    with open(path) as handle:
        title = handle.readline().rstrip("\n")
    body = expand(path, substitutions, netlist, replaced or {}, set())[1:]
    params_text = "".join(f".param {k}={v}\n" for k, v in params.items())
    return title + "\n" + params_text + "\n".join(body) + "\n"


def simulate(job):
    deck, corner, tag, params, substitutions, netlist, out = job[:7]
    replaced = job[7] if len(job) > 7 else None
    folder = os.path.join(out, os.path.basename(deck)[:-3], corner, tag)
    os.makedirs(folder, exist_ok=True)
    for name in os.listdir(folder):
        if name.endswith(".txt"):
            os.remove(os.path.join(folder, name))
    text = render(deck, params, substitutions, netlist, replaced)
    title, rest = text.split("\n", 1)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(title + "\n" + header(corner) + rest)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset num_threads=1\n")
    with open(os.path.join(folder, "run.log"), "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise CharError(f"{folder}: ngspice timed out")
    if result.returncode:
        raise CharError(f"{folder}: ngspice exit {result.returncode}")
    with open(os.path.join(folder, "run.log")) as log:
        for line in log:
            if re.search(r"error|singular|timestep too small", line, re.I) and "warning" not in line.lower():
                raise CharError(f"{folder}: {line.strip()}")
    return folder


def simulate_all(jobs):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(simulate, jobs))


def load(path):
    if not os.path.isfile(path):
        raise CharError(f"{path}: missing")
    data = np.loadtxt(path, ndmin=2)
    if not np.all(np.isfinite(data)):
        raise CharError(f"{path}: not a number in the data")
    return data


def split_runs(data):
    starts = np.concatenate(([0], np.nonzero(np.diff(data[:, 0]) < 0)[0] + 1, [len(data)]))
    return [data[a:b] for a, b in zip(starts[:-1], starts[1:])]


# small-signal C-V

def cv(corners, netlist, out):
    jobs = [("cv.sp", c, "ramp", {}, {}, netlist, out) for c in corners]
    rows = []
    for corner, folder in zip(corners, simulate_all(jobs)):
        data = load(os.path.join(folder, "cv.txt"))
        vgw, cap = data[:, 1], data[:, 3] * 1e15
        inside = (vgw > -1.95) & (vgw < 0.95)
        vgw, cap = vgw[inside], cap[inside]
        at = lambda v: float(np.interp(v, vgw[::-1], cap[::-1]))
        k = np.argmin(cap)
        rows.append((corner, at(0.9), cap[k], vgw[k], at(-1.45), at(-1.9)))
        np.savetxt(os.path.join(folder, "cv_fF.txt"), np.column_stack((vgw, cap)), fmt="%.4g")
    print("cv.sp, one W = 14, L = 0.5, nf = 7 device, fF")
    print(f"{'corner':14} {'C(+0.9 V)':>10} {'C min':>8} {'at Vgw':>7} {'C(-1.45)':>9} {'C(-1.9)':>8}")
    for row in rows:
        print(f"{row[0]:14} {row[1]:10.1f} {row[2]:8.1f} {row[3]:7.2f} {row[4]:9.1f} {row[5]:8.1f}")
    return rows


# swing-averaged capacitance

def ceff_point(run):
    t = run[:, 0]
    periods = int((t[-1] - t[0]) * F_TANK)
    if periods < 10:
        raise CharError(f"only {periods} periods kept")
    keep = t <= t[0] + periods / F_TANK
    t, vtank, itank, gatep, gaten, vtune, vvar = (run[keep, k] for k in (0, 1, 3, 5, 7, 9, 11))
    vs, vc = fundamental(t, vtank, F_TANK)
    is_, ic = fundamental(t, itank, F_TANK)
    amplitude = np.hypot(vs, vc)
    phase = np.arctan2(vc, vs)
    # current resolved against the tank voltage: in phase is loss, quadrature is capacitance
    i_quad = -is_ * np.sin(phase) + ic * np.cos(phase)
    i_real = is_ * np.cos(phase) + ic * np.sin(phase)
    w = 2 * np.pi * F_TANK
    cap = i_quad / (w * amplitude)
    q = i_quad / i_real if i_real > 0 else float("inf")
    vt = vtune.mean()
    gate_well = np.concatenate((gatep - vtune, gaten - vtune))
    return dict(vtune=vt, cap=cap * 1e15, q=q, amp=amplitude, gw_max=gate_well.max(),
                gw_min=gate_well.min(), vvar=vvar.mean())


def ceff(corners, netlist, out, amp=0.8, vtunes=VTUNE_SWEEP, tag="sweep"):
    jobs = []
    for corner in corners:
        params = {"amp": amp}
        jobs.append(("ceff.sp", corner, tag, params, {"VTUNE": " ".join(f"{v:g}" for v in vtunes)},
                     netlist, out))
    results = {}
    for corner, folder in zip(corners, simulate_all(jobs)):
        runs = split_runs(load(os.path.join(folder, "ceff.txt")))
        if len(runs) != len(vtunes):
            raise CharError(f"{folder}: {len(runs)} runs for {len(vtunes)} vtune points")
        results[corner] = [ceff_point(run) for run in runs]
    return results


def print_ceff(results, amp):
    print(f"ceff.sp, per side, tank {amp} V peak at 2.44 GHz, fF")
    for corner, points in results.items():
        caps = np.array([p["cap"] for p in points])
        steps = np.diff(caps)
        verdict = "falls monotonically" if np.all(steps < 0) else "NOT monotonic"
        print(f"{corner:14} vvar {points[0]['vvar']:.3f} V  " +
              " ".join(f"{p['vtune']:.2f}:{p['cap']:.1f}" for p in points) +
              f"  span {caps[0] - caps[-1]:.1f}  {verdict}")
        print(f"{'':14} gate-well {min(p['gw_min'] for p in points):+.2f} to "
              f"{max(p['gw_max'] for p in points):+.2f} V, Q {min(p['q'] for p in points):.0f} at least, "
              "step " + " ".join(f"{s:.1f}" for s in steps))


# vvar reference

def vref(corners, netlist, out):
    jobs = [("vref.sp", c, "en", {}, {}, netlist, out) for c in corners]
    print("vref.sp, vco_vref loaded by vco_varactor, tank and vtune at 0.85 V")
    print(f"{'corner':14} {'vvar V':>7} {'ratio':>6} {'dvvar/dvdd':>10} {'I uA':>6} {'nV/rtHz':>8} "
          f"{'tau ns':>7} {'1% ns':>6}")
    rows = []
    for corner, folder in zip(corners, simulate_all(jobs)):
        dc = load(os.path.join(folder, "vref_dc.txt"))
        if dc.shape[0] != 2:
            raise CharError(f"{folder}: {dc.shape[0]} dc points, 2 expected")
        level, slope = dc[0, 1], (dc[1, 1] - dc[0, 1]) / (dc[1, 0] - dc[0, 0])
        current = dc[0, 3]
        noise = load(os.path.join(folder, "vref_noise.txt"))
        density = float(np.interp(1e6, noise[:, 0], noise[:, 1]))
        settle = load(os.path.join(folder, "vref_settle.txt"))
        t, en, gate = settle[:, 0], settle[:, 1], settle[:, 5]
        vdd = CORNERS[corner][1]
        t_en = t[np.nonzero(en > vdd / 2)[0][0]]
        final = gate[-1]
        if abs(final - level) > 0.01:
            raise CharError(f"{folder}: gate ends at {final:.3f} V, vvar is {level:.3f} V")
        # the gates rest at vdd while en is low and fall to vvar
        start = gate[np.nonzero(t >= t_en)[0][0]]
        tau = t[np.nonzero(np.abs(gate - final) < np.exp(-1) * abs(start - final))[0][0]] - t_en
        outside = np.nonzero(np.abs(gate - final) > 0.01 * final)[0]
        t_1pct = t[outside[-1] + 1] - t_en
        rows.append((corner, level, level / vdd, slope, current * 1e6, density * 1e9, tau * 1e9, t_1pct * 1e9))
    for row in rows:
        print(f"{row[0]:14} {row[1]:7.3f} {row[2]:6.3f} {row[3]:10.3f} {row[4]:6.1f} {row[5]:8.2f} "
              f"{row[6]:7.1f} {row[7]:6.1f}")
    return rows


# frequency plan on the macro

BAND_POINTS = [(b, v) for b in (0, 3, 7) for v in (0.2, 0.85, 1.5)]
EDGE_POINTS = [(7, 0.2), (0, 1.5)]
L_DIFF = 5e-9


def plan_runs(netlist, out, points):
    jobs = []
    for corner, band, vtune in points:
        params = {"band": band, "vt": vtune}
        jobs.append(("plan.sp", corner, f"b{band}_v{vtune:g}", params, {}, netlist, out))
    rows = []
    for (corner, band, vtune), folder in zip(points, simulate_all(jobs)):
        data = load(os.path.join(folder, "plan.txt"))
        tank = settled_oscillation(data[:, 0], data[:, 1])
        c_diff = 1 / ((2 * np.pi * tank.frequency) ** 2 * L_DIFF)
        rows.append((corner, band, vtune, tank.frequency / 1e9, tank.amplitude, c_diff * 1e15))
    print("plan.sp, each band at its bias code, 40 ns from a 2 mA kick")
    print(f"{'corner':10} {'band':>4} {'vtune':>6} {'f GHz':>8} {'amp V':>6} {'C(5 nH) fF':>10}")
    for row in rows:
        print(f"{row[0]:10} {row[1]:4d} {row[2]:6.2f} {row[3]:8.4f} {row[4]:6.3f} {row[5]:10.1f}")
    return rows


COVERAGE_LOW = 2.36
COVERAGE_HIGH = 2.52


def print_plan_margins(rows):
    f = {(c, b, v): freq for c, b, v, freq, _, _ in rows}
    print(f"tt range {f['tt', 7, 0.2]:.4f} to {f['tt', 0, 1.5]:.4f} GHz")
    print(f"tt overlap of bands 6 and 7 {1e3 * (f['tt', 7, 1.5] - f['tt', 6, 0.2]):.1f} MHz, "
          f"of bands 0 and 1 {1e3 * (f['tt', 1, 1.5] - f['tt', 0, 0.2]):.1f} MHz")
    for corner in ("ff_hot", "ff_hot_1v71"):
        low = f[corner, 7, 0.2]
        print(f"{corner} band 7 at 0.2 V {low:.4f} GHz, {1e3 * (COVERAGE_LOW - low):.1f} MHz under {COVERAGE_LOW}")
    high = f["ss_cold", 0, 1.5]
    print(f"ss_cold band 0 at 1.5 V {high:.4f} GHz, {1e3 * (high - COVERAGE_HIGH):.1f} MHz over {COVERAGE_HIGH}")


# gate-to-well stress

STRESS_LIMIT = 1.95


def stress(netlist, out, corners=("ff_hot", "ff_cold_1v89"), amps=(0.8, 1.0)):
    """Gate-to-well peaks with vtune at 0 V and at vdd, for each tank swing."""
    print(f"ceff.sp, vtune at 0 V and at vdd, gate-to-well peaks, limit {STRESS_LIMIT} V")
    for corner in corners:
        vdd = CORNERS[corner][1]
        peaks = []
        for amp in amps:
            points = ceff([corner], netlist, out, amp, [0.0, vdd], f"stress{amp:g}")[corner]
            peaks.append(max(max(p["gw_max"], -p["gw_min"]) for p in points))
            print(f"{corner:14} vvar {points[0]['vvar']:.3f} V  swing {amp} V  vtune 0: {points[0]['gw_max']:+.3f} V  "
                  f"vtune {vdd}: {points[1]['gw_min']:+.3f} V")
        slope = (peaks[1] - peaks[0]) / (amps[1] - amps[0])
        limit_swing = amps[0] + (STRESS_LIMIT - peaks[0]) / slope
        print(f"{corner:14} tank swing a side that reaches {STRESS_LIMIT} V: {limit_swing:.2f} V peak")


# kvco and stress benches at the crossings

KVCO_SPREAD = 8


def ends(corners, netlist, out):
    """The kvco and stress benches as signoff runs them, at any corner of corners.py."""
    import kvco
    import stress_ends
    jobs = [(deck, corner, "ends", {}, {}, netlist, out)
            for corner in corners for deck in ("../stress.sp", "../kvco.sp")]
    folders = simulate_all(jobs)
    print("stress.sp (band 0, vtune at 0 V and vdd) and kvco.sp (bands 0 and 7, seven points)")
    print(f"{'corner':14} {'peak V':>7} {'varactor V':>10} {'core V':>7} {'Kvco min':>9} "
          f"{'Kvco max':>9} {'ratio':>6}")
    failed = False
    for k, corner in enumerate(corners):
        stress_figures = dict(stress_ends.measure(folders[2 * k]))
        kvco_figures = dict(kvco.measure(folders[2 * k + 1]))
        least, ratio = kvco_figures["kvco_min_mhz_per_v"], kvco_figures["kvco_ratio"]
        print(f"{corner:14} {stress_figures['stress_peak_v']:7.3f} "
              f"{stress_figures['stress_varactor_v']:10.3f} {stress_figures['stress_core_v']:7.3f} "
              f"{least:9.1f} {kvco_figures['kvco_max_mhz_per_v']:9.1f} {ratio:6.2f}")
        print(f"{'':14} band 0 " + " ".join(f"{kvco_figures[f'f_b0_v{p}_ghz']:.4f}" for p in range(7)))
        print(f"{'':14} band 7 " + " ".join(f"{kvco_figures[f'f_b7_v{p}_ghz']:.4f}" for p in range(7)))
        failed |= (stress_figures["stress_peak_v"] > STRESS_LIMIT or least <= 0
                   or not 1 <= ratio <= KVCO_SPREAD)
    return failed


# start-up noise seed

def kick_noise(netlist, out):
    """Tank current noise density at resonance in each band, core off, at tt."""
    folder = simulate(("kick_noise.sp", "tt", "bands", {}, {"LOADS": fixed_loads()}, netlist, out))
    print("kick_noise.sp at tt, tank current noise at resonance with the core off")
    print(f"{'band':>4} {'f GHz':>7} {'pA/rtHz':>8} {'Rp ohm':>7}")
    rows = []
    for band in range(8):
        path = os.path.join(folder, f"kick_noise_b{band}.txt")
        with open(path) as handle:
            if handle.readline().split() != ["frequency", "inoise", "onoise"]:
                raise CharError(f"{path}: unexpected header")
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        f, inoise, onoise = data[:, 0], data[:, 1], data[:, 2]
        peak = int(np.argmax(onoise))
        density = inoise[peak]
        rp = 4 * 1.380649e-23 * 300.15 / density ** 2
        rows.append((band, f[peak], density))
        print(f"{band:4d} {f[peak] / 1e9:7.3f} {density * 1e12:8.2f} {rp:7.0f}")
    return rows


# bias code of each band

SWING_MIN = 0.4


def startup_runs(corner, points, netlist, out):
    """The startup bench at one corner for each (band, code), with its figures and output swing."""
    import startup
    import stress
    from waveform import read_wrdata
    jobs = []
    for band, code in points:
        replaced = {} if code is None else {"codes.sp": f".param code = {code}"}
        jobs.append(("../startup.sp", corner, f"b{band}_c{'table' if code is None else code}", {"band": band, "vdd": CORNERS[corner][1]},
                     {}, netlist, out, replaced))
    rows = []
    for (band, code), folder in zip(points, simulate_all(jobs)):
        t, columns = read_wrdata(os.path.join(folder, "startup.txt"), ["vtank", "en"] + stress.NODES)
        try:
            t90, deviation, amplitude, _ = startup.startup(t, columns["vtank"], columns["en"])
        except MeasureError as error:
            rows.append((band, code, None, None, None, None, None, str(error)))
            continue
        last = t >= t[-1] - 10e-9
        vout = columns["outp"][last] - columns["outn"][last]
        swing = vout.max() - vout.min()
        peak = max(stress.peaks(t, dict(columns, vdd=np.full_like(t, CORNERS[corner][1]))).values())
        rows.append((band, code, t90 * 1e9, 100 * deviation, amplitude, swing, peak, ""))
    print(f"startup.sp at {corner}, each band and bias code")
    print(f"{'band':>4} {'code':>4} {'t90 ns':>7} {'env %':>6} {'amp V':>6} {'out Vpp':>7} {'peak V':>6}")
    for band, code, t90, deviation, amplitude, swing, peak, error in rows:
        code = "table" if code is None else code
        if error:
            print(f"{band:4d} {code:>4} {error}")
        else:
            print(f"{band:4d} {code:>4} {t90:7.1f} {deviation:6.2f} {amplitude:6.3f} {swing:7.3f} {peak:6.3f}")
    return rows


# command line

# bank switch and MIM sweep with the drawn bank's wiring

def bank_sweep(netlist, out):
    folder = simulate(("bank_sweep.sp", "tt", "sweep", {}, {}, netlist, out))
    with open(os.path.join(folder, "run.log")) as log:
        rows = [line.split() for line in log if re.match(r"(on|off) \d", line)]
    on = {(r[1], r[2]): (float(r[3]), float(r[4])) for r in rows if r[0] == "on"}
    off = {(r[1], r[2]): float(r[3]) for r in rows if r[0] == "off"}
    if not on or set(on) != set(off):
        raise CharError(f"{folder}: on and off points do not pair up")
    print("switch um  MIM um  on fF  on Q  off fF  step fF  ratio")
    for key in sorted(on, key=lambda k: (float(k[0]), float(k[1]))):
        cap_on, q_on = on[key]
        step = (cap_on - off[key]) / 7
        print(f"{key[0]:>9}  {key[1]:>6}  {cap_on:5.1f}  {q_on:4.1f}  {off[key]:6.1f}  {step:7.1f}"
              f"  {cap_on / off[key]:5.2f}")
    return on, off


def main():
    global JOBS
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", nargs="+", choices=["all", "cv", "ceff", "stress", "vref", "plan", "edges", "codes", "codecheck", "noise", "ends", "bank"])
    parser.add_argument("--netlist", default=os.path.join(ROOT, "netlist"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "char"))
    parser.add_argument("--amp", type=float, default=0.8)
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--bands", default="0,1,2,3,4,5,6,7")
    parser.add_argument("--codes", default="0,1,2,3,4,5,6,7")
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args()
    JOBS = args.jobs
    failed = False
    if "all" in args.what:
        args.what = ["cv", "ceff", "vref", "plan", "stress", "noise"]
    try:
        if "cv" in args.what:
            cv(["tt", "ss_cold", "ff_hot", "ff_hot_1v71"], args.netlist, args.out)
        if "ceff" in args.what:
            corners = ["tt", "ss_cold", "ff_hot", "ff_hot_1v71"]
            results = ceff(corners, args.netlist, args.out, args.amp)
            print_ceff(results, args.amp)
            failed |= any(np.any(np.diff([p["cap"] for p in r]) >= 0) for r in results.values())
        if "vref" in args.what:
            rows = vref(["tt", "ss_cold", "ff_hot", "ff_hot_1v71"], args.netlist, args.out)
            failed |= any(row[3] > 0.55 or row[6] > 30 for row in rows)
        if "edges" in args.what:
            plan_runs(args.netlist, args.out, [("tt", b, v) for b, v in EDGE_POINTS])
        if "plan" in args.what:
            points = [("tt", b, v) for b, v in BAND_POINTS]
            points += [("tt", 6, 0.2), ("tt", 1, 1.5)]
            points += [(c, b, v) for c in ("ss_cold", "ff_hot") for b, v in EDGE_POINTS]
            points += [("ff_hot_1v71", 7, 0.2)]
            print_plan_margins(plan_runs(args.netlist, args.out, points))
        if "stress" in args.what:
            stress(args.netlist, args.out)
        if "noise" in args.what:
            kick_noise(args.netlist, args.out)
        if "codes" in args.what:
            bands = [int(b) for b in args.bands.split(",")]
            codes = [int(c) for c in args.codes.split(",")]
            startup_runs(args.corner, [(b, c) for b in bands for c in codes], args.netlist, args.out)
        if "ends" in args.what:
            failed |= ends(args.corner.split(","), args.netlist, args.out)
        if "bank" in args.what:
            bank_sweep(args.netlist, args.out)
        if "codecheck" in args.what:
            for corner in args.corner.split(","):
                rows = startup_runs(corner, [(b, None) for b in range(8)], args.netlist, args.out)
                failed |= any(row[-1] or row[2] > 150 or row[3] > 5 or row[5] < SWING_MIN
                              or row[6] > STRESS_LIMIT for row in rows)
    except (CharError, MeasureError) as error:
        print(f"char: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
