# ==============================================================================
# worstcase.py    Fitted worst points of THD, gain error and offset
# ==============================================================================

import argparse
import dataclasses
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import candidates, runner, screen, surface

CANDIDATES     = os.path.join(os.path.dirname(os.path.abspath(__file__)), "candidates.toml")
ENVIRONMENT    = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                  "SIGNOFF_VDD_CORE", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
VDD_RANGE      = (3.0, 3.6)
TEMP_RANGE     = (-40.0, 85.0)
RADIUS         = 3.0
BOX            = 2
TEMP_AXIS      = 1
TEMP_DEGREE    = 4
SAMPLE_POINTS  = 60
SAMPLE_SEED    = 1
SEARCH_SEED    = 7
REFITS         = 2
RERUN_STEP_C   = 0.05
PIN_WEIGHT     = 0.5
RUN_LIMIT      = 120
SCREEN_LIMIT   = 100
LEAVES         = ("pga_ota", "pga_cmfb", "pga_bias", "pga_rnet", "pga_lvlshift")
SPREAD_SEEDS   = tuple(range(101, 117))
SPREAD_BOUND   = 0.6
WIDEN_LIMIT    = 1 / SPREAD_BOUND
LEFT_OUT_BOUND = {"thd_dbc": 0.05, "gain_error_pct": 0.002, "offset_mv": 0.1}
THD_LIMIT_DBC  = -70.0
THD_FIT_DB     = 1.0
STEP_ERROR_DB  = 0.1
MIN_MARGIN_DB  = 1.0
WORST          = {"thd_dbc": "max", "gain_error_pct": "abs", "offset_mv": "abs"}
SCALE          = {"gain_error_pct": 1.5, "offset_mv": 10.0}
UNIT           = {"thd_dbc": "dB", "gain_error_pct": "%", "offset_mv": "mV"}


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name, "").strip()]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    settings = {name: os.environ[name].strip() for name in ENVIRONMENT}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDD_CORE"):
        try:
            settings[name] = float(settings[name])
        except ValueError:
            raise BenchError(f"{name} is '{settings[name]}', not a number")
        if not math.isfinite(settings[name]):
            raise BenchError(f"{name} is not finite")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(settings[name]) or os.path.getsize(settings[name]) == 0:
            raise BenchError(f"{name} {settings[name]} is missing or empty")
    if not os.path.isdir(settings["SIGNOFF_DIR"]):
        raise BenchError(f"SIGNOFF_DIR {settings['SIGNOFF_DIR']} is not a folder")
    return settings


def to_physical(u):
    vdd = (VDD_RANGE[0] + VDD_RANGE[1]) / 2 + u[0] * (VDD_RANGE[1] - VDD_RANGE[0]) / 2
    temp = (TEMP_RANGE[0] + TEMP_RANGE[1]) / 2 + u[1] * (TEMP_RANGE[1] - TEMP_RANGE[0]) / 2
    return vdd, temp


def to_normal(vdd, temp):
    return [(vdd - (VDD_RANGE[0] + VDD_RANGE[1]) / 2) / ((VDD_RANGE[1] - VDD_RANGE[0]) / 2),
            (temp - (TEMP_RANGE[0] + TEMP_RANGE[1]) / 2) / ((TEMP_RANGE[1] - TEMP_RANGE[0]) / 2)]


def workers():
    """Runs at once, no more than the cores that this process may use."""
    return max(1, min(runner.WORKERS, len(os.sched_getaffinity(0))))


def table(rows, header):
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    for row in [header] + rows:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)))
    print()


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def run(settings, candidates_path, root, screen_only=False):
    top = os.path.join(root, "spice", "pga_top.spice")
    logic = os.path.join(root, "build", "netlist", "pga_ctrl.spice")
    schematics = [os.path.join(root, "build", "netlist", f"{cell}.spice") for cell in LEAVES]
    for path in [logic, top] + schematics:
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing")
    netlists = [settings["SIGNOFF_NETLIST"], top]
    variables, excluded = candidates.load(candidates_path, netlists, schematics=schematics,
                                          everything=screen_only,
                                          limit=SCREEN_LIMIT if screen_only else
                                          candidates.MAX_CANDIDATES)
    by_name = {variable.name: variable for variable in variables}
    print(f"corner {settings['SIGNOFF_CORNER']}, process {settings['SIGNOFF_PROCESS']}, "
          f"{len(variables)} candidates, {len(excluded)} exclusions")
    table([[v.name, v.kind, f"{v.sigma:.4g}", len(v.moves)] for v in variables],
          ["candidate", "kind", "sigma", "devices"])

    setup = runner.Setup(folder=os.path.join(settings["SIGNOFF_DIR"], "worstcase"),
                         header=os.path.abspath(settings["SIGNOFF_HEADER"]),
                         netlist=os.path.abspath(settings["SIGNOFF_NETLIST"]),
                         root=os.path.abspath(root), vdd_core=settings["SIGNOFF_VDD_CORE"],
                         limit=len(variables) + 1 if screen_only else RUN_LIMIT,
                         workers=workers(),
                         includes=runner.standard_cells([settings["SIGNOFF_NETLIST"], logic]))
    pool = runner.Runner(setup)
    vdd, temp = settings["SIGNOFF_VDD"], settings["SIGNOFF_TEMP"]
    if not (VDD_RANGE[0] <= vdd <= VDD_RANGE[1] and TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]):
        raise BenchError(f"corner at {vdd} V, {temp} C lies outside the box")
    simulated = []

    # Screen
    points = [runner.Point("screen_nominal", vdd, temp)]
    points += [runner.Point(f"screen_{v.name}", vdd, temp, {v: 1.0}) for v in variables]
    results = pool.run(points)
    nominal = results[0]
    simulated += [(p.label, None, r) for p, r in zip(points, results)]
    effects = {v.name: {figure: result[figure] - nominal[figure] for figure in WORST}
               for v, result in zip(variables, results[1:])}
    scales = dict(SCALE, thd_dbc=max(THD_LIMIT_DBC - nominal["thd_dbc"], MIN_MARGIN_DB))
    kept, left = screen.select(effects, scales)
    print(f"nominal: THD {nominal['thd_dbc']:.2f} dBc, gain error "
          f"{nominal['gain_error_pct']:.4f} %, offset {nominal['offset_mv']:.4f} mV")
    searched = {v.name: v.searched for v in variables}
    table([[name, f"{effects[name]['thd_dbc']:+.4f}", f"{effects[name]['gain_error_pct']:+.5f}",
            f"{effects[name]['offset_mv']:+.4f}",
            "kept" if name in kept else ("" if searched[name] else "left out")]
           for name in effects],
          ["change per sigma", "THD dB", "gain error %", "offset mV", ""])
    for figure in WORST:
        print(f"variance of {figure} left out by the kept variables: {100 * left[figure]:.1f} %")
    print()
    if screen_only:
        check_left_out(effects, searched)
        missing = candidates.uncovered(candidates_path, schematics)
        if missing:
            raise BenchError(f"no entry and no exclusion names {', '.join(missing)}")
        print(f"screened = {len(variables)}")
        print(f"runs = {pool.count}")
        return

    # Seeded samples of the kit's statistical sections at the corner
    # They run before the sample design, because their THD sigma sets the
    # radius of the THD search.
    kept_variables = [by_name[name] for name in kept]
    points = [runner.Point(f"statistical_{seed}", vdd, temp, seed=seed) for seed in SPREAD_SEEDS]
    seeded = pool.run(points)
    simulated += [(p.label, None, r) for p, r in zip(points, seeded)]
    sampled = {figure: surface.sample_spread([r[figure] for r in seeded]) for figure in WORST}
    explained = math.sqrt(sum(effects[name]["thd_dbc"] ** 2 for name in kept))
    widening = widen(sampled["thd_dbc"], explained)
    radius = {"thd_dbc": RADIUS * widening, "gain_error_pct": RADIUS, "offset_mv": RADIUS}
    print(f"THD sigma: {sampled['thd_dbc']:.4g} dB from seeds {SPREAD_SEEDS[0]} to "
          f"{SPREAD_SEEDS[-1]}, {explained:.4g} dB from the kept variables, "
          f"THD ball widened by {widening:.3f} to {radius['thd_dbc']:.3f} sigma")
    print()

    # Sample
    inputs = BOX + len(kept_variables)
    shape = dict(axis=TEMP_AXIS, degree=TEMP_DEGREE)
    count = max(SAMPLE_POINTS, surface.minimum_points(inputs, TEMP_DEGREE))
    design = surface.sample_design(count, inputs, BOX, max(radius.values()), seed=SAMPLE_SEED,
                                   **shape)

    def point(label, u):
        p_vdd, p_temp = to_physical(u)
        return runner.Point(label, round(p_vdd, 6), round(p_temp, 4),
                            {v: float(s) for v, s in zip(kept_variables, u[BOX:])})

    planned = [point(f"sample_{k:03d}", u) for k, u in enumerate(design)]
    run_points, results = run_samples(pool, planned)
    reruns = sum(p is not q for p, q in zip(planned, run_points))
    design = np.array([np.concatenate([to_normal(p.vdd, p.temp), u[BOX:]])
                       for p, u in zip(run_points, design)])
    simulated += [(p.label, u, r) for p, u, r in zip(run_points, design, results)]
    input_names = ["vdd_n", "temp_n"] + kept
    samples_path = os.path.join(setup.folder, "samples.csv")
    rows = [(p.label, u, [r[f] for f in WORST]) for p, u, r in zip(run_points, design, results)]
    surface.write_samples(samples_path, input_names, list(WORST), rows)

    # Fit
    # Every surface carries cubic and quartic temperature terms, because THD and
    # gain error at ff bend faster than a parabola towards 85 C.
    labels, x, figures = surface.read_samples(samples_path, input_names, list(WORST),
                                              degree=TEMP_DEGREE)
    models = {}
    fit_rows = []
    for figure in WORST:
        models[figure], loo = surface.fit(x, figures[figure], **shape)
        fit_rows.append([figure, f"{surface.rms(loo):.4g}", f"{np.max(np.abs(loo)):.4g}",
                         UNIT[figure]])
        print(f"loo_{figure} = {surface.rms(loo):.6g}")
    table(fit_rows, ["fit", "leave-one-out rms", "max", "unit"])

    # Worst points, each simulated again
    # The first THD worst point runs in the same batch as the other two, and
    # the THD search below takes its result from there.
    worst = {figure: surface.worst_point(models[figure], WORST[figure], BOX, radius[figure],
                                         seed=SEARCH_SEED) for figure in WORST}
    points = [point(f"worst_{figure}_0", worst[figure][0]) for figure in WORST]
    results = pool.run(points)
    simulated += [(p.label, worst[figure][0], r) for p, figure, r in zip(points, WORST, results)]
    checked = {figure: (points[k], results[k], worst[figure][1]) for k, figure in enumerate(WORST)}
    first_u, first_value = worst["thd_dbc"][0], results[list(WORST).index("thd_dbc")]["thd_dbc"]

    # THD worst point, refitted with each point that its fit misses by more
    # than THD_FIT_DB, and judged against fits that no point pins there
    def simulate(u, attempt):
        if attempt == 0:
            if not np.allclose(u, first_u, rtol=0, atol=1e-12):
                raise BenchError("the THD search did not start from its first worst point")
            return first_value
        new = point(f"worst_thd_dbc_{attempt}", u)
        result = pool.run([new])[0]
        simulated.append((new.label, u, result))
        checked["thd_dbc"] = (new, result, None)
        return result["thd_dbc"]

    refined = refine(x, figures["thd_dbc"], simulate, radius["thd_dbc"])
    models["thd_dbc"] = refined.model
    worst["thd_dbc"] = (refined.u, refined.judged)
    checked["thd_dbc"] = checked["thd_dbc"][:2] + (refined.judged,)
    table([[attempt, f"{weight:.3f}", left_out, f"{judged:.4g}", f"{value:.4g}",
            f"{value - judged:+.3g}"]
           for attempt, weight, left_out, judged, value in refined.checks],
          ["THD check", "weight of added points", "left out", "fit", "simulated",
           "fit error"])

    # The THD worst point once more at the thd bench's 200 ns step. Every
    # other run takes twice that step, which moved THD by 0.03 dB at most at
    # tt, on the nominal circuit and at its worst point. The difference is
    # printed and bounded, and the fine run counts among the simulated points.
    coarse_point, coarse_result = checked["thd_dbc"][:2]
    fine_point = dataclasses.replace(coarse_point, label=f"{coarse_point.label}_fine",
                                     thd_step=runner.THD_FINE_STEP_S)
    fine_result = pool.run([fine_point])[0]
    simulated.append((fine_point.label, worst["thd_dbc"][0], fine_result))
    step_error = coarse_result["thd_dbc"] - fine_result["thd_dbc"]

    # Spread of the surface against the kit's own statistical samples
    # The surface is trusted only where the sigma that it predicts at the
    # corner reaches SPREAD_BOUND of the sigma of the seeded samples.
    corner_u = to_normal(vdd, temp)
    spread = {}
    spread_rows = []
    for figure in WORST:
        predicted = surface.predicted_spread(models[figure], corner_u)
        linear = math.sqrt(sum(effects[name][figure] ** 2 for name in effects))
        spread[figure] = predicted / sampled[figure] if sampled[figure] > 0 else math.inf
        spread_rows.append([figure, f"{predicted:.4g}", f"{linear:.4g}",
                            f"{sampled[figure]:.4g}", f"{spread[figure]:.3f}", UNIT[figure]])
    table(spread_rows, ["sigma of", "surface", "screen, all candidates", "samples",
                        "surface / samples", "unit"])

    # Report
    rows = []
    for figure in WORST:
        u = worst[figure][0]
        p, result, predicted = checked[figure]
        rows.append([figure, f"{p.vdd:.3f}", f"{p.temp:.1f}", f"{radius[figure]:.2f}",
                     " ".join(f"{s:+.2f}" for s in u[BOX:]),
                     f"{predicted:.4g}", f"{result[figure]:.4g}",
                     f"{result[figure] - predicted:+.3g}"])
    print(f"kept variables: {', '.join(kept)}")
    table(rows, ["worst of", "VDD V", "temp C", "ball sigma", "variables (sigma)", "fit",
                 "simulated", "fit error"])

    # Each figure is reported from the worst simulated point inside its own
    # box and ball, seeded samples included
    picks = {}
    for figure in WORST:
        label, value = surface.pick_worst(
            [(label, result[figure]) for label, u, result in simulated
             if u is None or surface.inside(u, BOX, radius[figure])], WORST[figure])
        picks[figure] = label
        print(f"{figure} reported from {label}")
    source = {label: result for label, u, result in simulated}
    thd_source = source[picks["thd_dbc"]]
    fit_error = {figure: checked[figure][1][figure] - checked[figure][2] for figure in WORST}
    three_sigma = nominal["thd_dbc"] + 3 * sampled["thd_dbc"]

    print()
    print(f"thd_dbc = {thd_source['thd_dbc']:.4f}")
    print(f"hd2_dbc = {thd_source['hd2_dbc']:.4f}")
    print(f"hd3_dbc = {thd_source['hd3_dbc']:.4f}")
    print(f"gain_error_pct = {source[picks['gain_error_pct']]['gain_error_pct']:.5f}")
    print(f"offset_mv = {source[picks['offset_mv']]['offset_mv']:.5f}")
    print(f"fit_error_db = {fit_error['thd_dbc']:.4f}")
    print(f"fit_error_gain_pct = {fit_error['gain_error_pct']:.5f}")
    print(f"fit_error_offset_mv = {fit_error['offset_mv']:.5f}")
    print(f"thd_nominal_dbc = {nominal['thd_dbc']:.4f}")
    print(f"thd_worst_point_dbc = {checked['thd_dbc'][1]['thd_dbc']:.4f}")
    print(f"thd_three_sigma_dbc = {three_sigma:.4f}")
    print(f"thd_sigma_db = {sampled['thd_dbc']:.4f}")
    print(f"thd_radius_sigma = {radius['thd_dbc']:.4f}")
    print(f"thd_fine_step_dbc = {fine_result['thd_dbc']:.4f}")
    print(f"thd_step_error_db = {step_error:.4f}")
    print(f"fund_vpp = {nominal['fund_vpp']:.4f}")
    print(f"sample_reruns = {reruns}")
    for figure in WORST:
        print(f"spread_ratio_{figure.rsplit('_', 1)[0]} = {spread[figure]:.4f}")
    print(f"runs = {pool.count}")
    print(f"cpu_s = {pool.cpu_s:.1f}")
    print(f"run_cpu_max_s = {pool.cpu_max_s:.2f}")

    if abs(fit_error["thd_dbc"]) > THD_FIT_DB:
        raise BenchError(f"THD fit still misses its worst point by {fit_error['thd_dbc']:+.2f} dB "
                         f"after {REFITS} refits")
    check_worst_point(nominal["thd_dbc"], checked["thd_dbc"][1]["thd_dbc"])
    check_spread(spread["thd_dbc"])
    check_step_error(step_error)


# ------------------------------------------------------------------------------
# Sample points
# ------------------------------------------------------------------------------

def run_samples(pool, points, step=RERUN_STEP_C):
    """Simulate the sample points, each failed one once more slightly warmer.

    ngspice's operating point fails now and then at one point of the design
    ('timestep too small' in the gate netlist) and converges a few hundredths
    of a degree away. A sample point is only a place to fit from, so it is run
    again at the temperature moved by `step` (cooler at the top of the range)
    within the same run limit. A second failure stops the bench. Returns the
    points as run and their results.
    """
    def one(point):
        try:
            return pool.run([point])[0]
        except runner.RunError as error:
            return error

    with ThreadPoolExecutor(pool.setup.workers) as executor:
        outcomes = list(executor.map(one, points))

    points = list(points)
    results = []
    for k, outcome in enumerate(outcomes):
        if isinstance(outcome, runner.RunError):
            old = points[k]
            temp = old.temp + step if old.temp + step <= TEMP_RANGE[1] else old.temp - step
            points[k] = dataclasses.replace(old, label=f"{old.label}_rerun", temp=round(temp, 4))
            print(f"{old.label} failed at {old.temp:g} C and runs again at {points[k].temp:g} C: "
                  f"{outcome}")
            outcome = pool.run([points[k]])[0]
        results.append(outcome)
    return points, results


# ------------------------------------------------------------------------------
# THD search
# ------------------------------------------------------------------------------

def widen(total, explained, limit=WIDEN_LIMIT):
    """Factor on the THD ball radius for the sigma that the kept variables leave out.

    The ratio of the seeded samples' sigma to the kept variables' linear sigma,
    never below 1, and held at `limit`, where the spread check fails anyway.
    """
    if not (math.isfinite(total) and total >= 0):
        raise BenchError(f"THD sigma of the seeded samples is {total}")
    if not (math.isfinite(explained) and explained >= 0):
        raise BenchError(f"THD sigma of the kept variables is {explained}")
    if explained == 0:
        return limit
    return min(max(total / explained, 1.0), limit)


def judged_prediction(x, y, u, added, pin=PIN_WEIGHT, **shape):
    """Prediction at u of a surface fitted without the added points that pin it there.

    A fit's value at u is a weighted sum of its points' values. Points added
    by the refits that together weigh more than `pin` at u (the point itself,
    or points next to it) pull the surface onto their own values, so the fit
    error at u would say nothing about the surface. They are left out one at a
    time, heaviest first, until the rest weigh no more than `pin`. The sample
    points always stay. Returns the prediction, the added points' total weight
    in the full fit and the count left out.
    """
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    keep = np.ones(len(x), dtype=bool)
    pinning = list(added)
    weight = None
    while True:
        weights = (surface.design_matrix(np.atleast_2d(u), **shape)
                   @ np.linalg.pinv(surface.design_matrix(x[keep], **shape)))[0]
        position = {k: p for p, k in enumerate(np.flatnonzero(keep))}
        total = sum(abs(weights[position[k]]) for k in pinning)
        weight = total if weight is None else weight
        if not pinning or total <= pin:
            break
        heaviest = max(pinning, key=lambda k: abs(weights[position[k]]))
        keep[heaviest] = False
        pinning.remove(heaviest)
    model, _ = surface.fit(x[keep], y[keep], **shape)
    return float(model(u)), float(weight), int(np.count_nonzero(~keep))


class Refined:
    def __init__(self, model, u, judged, checks):
        self.model = model
        self.u = u
        self.judged = judged
        self.checks = checks


def refine(x, y, simulate, radius, refits=REFITS, limit=THD_FIT_DB, pin=PIN_WEIGHT):
    """Worst THD point of the fitted surface, simulated again.

    simulate(u, attempt) returns the THD at normalised point u. A miss by more
    than `limit` adds the point to the fit and searches again, at most `refits`
    times. Each simulated point is judged against a surface that holds no point
    pinning it there. Returns a Refined with the last model, point and judged
    prediction, and the checks as (attempt, largest weight, left out, judged,
    simulated).
    """
    shape = dict(axis=TEMP_AXIS, degree=TEMP_DEGREE)
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    samples = len(x)
    model, _ = surface.fit(x, y, **shape)
    checks = []
    for attempt in range(refits + 1):
        u, _ = surface.worst_point(model, "max", BOX, radius, seed=SEARCH_SEED)
        value = simulate(u, attempt)
        if not math.isfinite(value):
            raise BenchError(f"THD at the worst point of attempt {attempt} is {value}")
        judged, weight, left_out = judged_prediction(x, y, u, range(samples, len(x)), pin,
                                                     **shape)
        checks.append((attempt, weight, left_out, judged, value))
        if abs(value - judged) <= limit or attempt == refits:
            break
        print(f"THD fit misses the worst point by {value - judged:+.2f} dB, refit {attempt + 1}")
        x = np.vstack([x, u])
        y = np.append(y, value)
        model, _ = surface.fit(x, y, **shape)
    return Refined(model, u, judged, checks)


def check_left_out(effects, searched, bounds=LEFT_OUT_BOUND):
    """An entry left out of the search must move no figure past its bound."""
    over = [f"{name} moves {figure} by {effects[name][figure]:+.4g} a sigma"
            for name in effects if not searched[name]
            for figure, bound in bounds.items() if not abs(effects[name][figure]) <= bound]
    if over:
        raise BenchError(f"left out of the search but over the bound: {'; '.join(over)}")


def check_worst_point(nominal_dbc, worst_dbc):
    if not worst_dbc >= nominal_dbc:
        raise BenchError(f"THD worst point re-simulates at {worst_dbc:.2f} dBc, better than "
                         f"the nominal {nominal_dbc:.2f} dBc")


def check_step_error(error, bound=STEP_ERROR_DB):
    """THD at the coarse step must stay within `bound` of the fine step's."""
    if not abs(error) <= bound:
        raise BenchError(f"THD at the {runner.THD_STEP_S * 1e9:.0f} ns step differs from the "
                         f"{runner.THD_FINE_STEP_S * 1e9:.0f} ns step's by {error:+.3f} dB, "
                         f"over {bound} dB")


def check_spread(ratio, bound=SPREAD_BOUND):
    if not ratio >= bound:
        raise BenchError(f"the THD surface predicts {100 * ratio:.0f} % of the sigma of the "
                         f"seeded samples, under {100 * bound:.0f} %")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m variation.worstcase")
    parser.add_argument("--candidates", default=CANDIDATES)
    parser.add_argument("--root", default=os.getcwd(), help="project root")
    parser.add_argument("--screen-only", action="store_true",
                        help="screen every entry, those left out of the search too, and stop")
    options = parser.parse_args(argv)
    try:
        run(environment(), options.candidates, options.root, options.screen_only)
    except (BenchError, candidates.CandidateError, runner.RunError, surface.SampleError) as error:
        print(f"worstcase: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
