# ==============================================================================
# worstcase.py    Fitted worst points of THD, gain error and offset
# ==============================================================================

import argparse
import math
import os
import sys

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
RUN_LIMIT      = 120
SCREEN_LIMIT   = 100
LEAVES         = ("pga_ota", "pga_cmfb", "pga_bias", "pga_rnet", "pga_lvlshift")
SPREAD_SEEDS   = tuple(range(101, 117))
SPREAD_BOUND   = 0.6
LEFT_OUT_BOUND = {"thd_dbc": 0.05, "gain_error_pct": 0.002, "offset_mv": 0.1}
THD_LIMIT_DBC  = -70.0
THD_FIT_DB     = 1.0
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
    simulated += [(p.label, r) for p, r in zip(points, results)]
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

    # Sample
    kept_variables = [by_name[name] for name in kept]
    inputs = BOX + len(kept_variables)
    shape = dict(axis=TEMP_AXIS, degree=TEMP_DEGREE)
    count = max(SAMPLE_POINTS, surface.minimum_points(inputs, TEMP_DEGREE))
    design = surface.sample_design(count, inputs, BOX, RADIUS, seed=SAMPLE_SEED, **shape)

    def point(label, u):
        p_vdd, p_temp = to_physical(u)
        return runner.Point(label, round(p_vdd, 6), round(p_temp, 4),
                            {v: float(s) for v, s in zip(kept_variables, u[BOX:])})

    points = [point(f"sample_{k:03d}", u) for k, u in enumerate(design)]
    results = pool.run(points)
    simulated += [(p.label, r) for p, r in zip(points, results)]
    input_names = ["vdd_n", "temp_n"] + kept
    samples_path = os.path.join(setup.folder, "samples.csv")
    rows = [(p.label, u, [r[f] for f in WORST]) for p, u, r in zip(points, design, results)]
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
    worst = {figure: surface.worst_point(models[figure], WORST[figure], BOX, RADIUS,
                                         seed=SEARCH_SEED) for figure in WORST}
    points = [point(f"worst_{figure}_0", worst[figure][0]) for figure in WORST]
    results = pool.run(points)
    simulated += [(p.label, r) for p, r in zip(points, results)]
    checked = {figure: (points[k], results[k]) for k, figure in enumerate(WORST)}

    # THD surface refitted with each point that it missed by more than 1 dB
    thd_x, thd_y = x, figures["thd_dbc"]
    for attempt in range(1, REFITS + 1):
        error = checked["thd_dbc"][1]["thd_dbc"] - worst["thd_dbc"][1]
        if abs(error) <= THD_FIT_DB:
            break
        print(f"THD fit misses the worst point by {error:+.2f} dB, refit {attempt}")
        thd_x = np.vstack([thd_x, worst["thd_dbc"][0]])
        thd_y = np.append(thd_y, checked["thd_dbc"][1]["thd_dbc"])
        models["thd_dbc"], _ = surface.fit(thd_x, thd_y, **shape)
        worst["thd_dbc"] = surface.worst_point(models["thd_dbc"], "max", BOX, RADIUS,
                                               seed=SEARCH_SEED)
        new = point(f"worst_thd_dbc_{attempt}", worst["thd_dbc"][0])
        result = pool.run([new])[0]
        simulated.append((new.label, result))
        checked["thd_dbc"] = (new, result)

    # Spread of the surface against the kit's own statistical samples
    # The surface is trusted only where the sigma that it predicts at the
    # corner reaches SPREAD_BOUND of the sigma of the seeded samples.
    points = [runner.Point(f"statistical_{seed}", vdd, temp, seed=seed) for seed in SPREAD_SEEDS]
    results = pool.run(points)
    simulated += [(p.label, r) for p, r in zip(points, results)]
    corner_u = to_normal(vdd, temp)
    spread = {}
    spread_rows = []
    for figure in WORST:
        predicted = surface.predicted_spread(models[figure], corner_u)
        sampled = surface.sample_spread([r[figure] for r in results])
        linear = math.sqrt(sum(effects[name][figure] ** 2 for name in effects))
        spread[figure] = predicted / sampled if sampled > 0 else math.inf
        spread_rows.append([figure, f"{predicted:.4g}", f"{linear:.4g}", f"{sampled:.4g}",
                            f"{spread[figure]:.3f}", UNIT[figure]])
    print(f"seeded statistical samples at the corner: seeds {SPREAD_SEEDS[0]} to {SPREAD_SEEDS[-1]}")
    table(spread_rows, ["sigma of", "surface", "screen, all candidates", "samples",
                        "surface / samples", "unit"])

    # Report
    rows = []
    for figure in WORST:
        u, predicted = worst[figure]
        p, result = checked[figure]
        rows.append([figure, f"{p.vdd:.3f}", f"{p.temp:.1f}",
                     " ".join(f"{s:+.2f}" for s in u[BOX:]),
                     f"{predicted:.4g}", f"{result[figure]:.4g}",
                     f"{result[figure] - predicted:+.3g}"])
    print(f"kept variables: {', '.join(kept)}")
    table(rows, ["worst of", "VDD V", "temp C", "variables (sigma)", "fit", "simulated",
                 "fit error"])

    picks = {}
    for figure in WORST:
        label, value = surface.pick_worst([(label, result[figure]) for label, result in simulated],
                                          WORST[figure])
        picks[figure] = label
        print(f"{figure} reported from {label}")
    source = dict(simulated)
    thd_source = source[picks["thd_dbc"]]
    fit_error = checked["thd_dbc"][1]["thd_dbc"] - worst["thd_dbc"][1]

    print()
    print(f"thd_dbc = {thd_source['thd_dbc']:.4f}")
    print(f"hd2_dbc = {thd_source['hd2_dbc']:.4f}")
    print(f"hd3_dbc = {thd_source['hd3_dbc']:.4f}")
    print(f"gain_error_pct = {source[picks['gain_error_pct']]['gain_error_pct']:.5f}")
    print(f"offset_mv = {source[picks['offset_mv']]['offset_mv']:.5f}")
    print(f"fit_error_db = {fit_error:.4f}")
    print(f"fit_error_gain_pct = {checked['gain_error_pct'][1]['gain_error_pct'] - worst['gain_error_pct'][1]:.5f}")
    print(f"fit_error_offset_mv = {checked['offset_mv'][1]['offset_mv'] - worst['offset_mv'][1]:.5f}")
    print(f"thd_nominal_dbc = {nominal['thd_dbc']:.4f}")
    print(f"thd_worst_point_dbc = {checked['thd_dbc'][1]['thd_dbc']:.4f}")
    print(f"fund_vpp = {nominal['fund_vpp']:.4f}")
    for figure in WORST:
        print(f"spread_ratio_{figure.rsplit('_', 1)[0]} = {spread[figure]:.4f}")
    print(f"runs = {pool.count}")
    print(f"cpu_s = {pool.cpu_s:.1f}")
    print(f"run_cpu_max_s = {pool.cpu_max_s:.2f}")

    if abs(fit_error) > THD_FIT_DB:
        raise BenchError(f"THD fit still misses its worst point by {fit_error:+.2f} dB "
                         f"after {REFITS} refits")
    check_worst_point(nominal["thd_dbc"], checked["thd_dbc"][1]["thd_dbc"])
    check_spread(spread["thd_dbc"])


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
