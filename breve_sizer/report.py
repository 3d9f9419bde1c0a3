"""doc/sizing.md, written from the engine's predictions, the tables and the sign-off run's prediction bench."""

import math
from pathlib import Path

import yaml

from breve_sizer import conveyor, engine, measure, study, tables

GENERATOR = "breve-sizer report (breve_sizer/report.py)"
SIZE_COMMAND = "breve-sizer size spec/rectifier.yaml (run by make)"
TABLES_COMMAND = "breve-sizer tables (make tables)"
MISMATCH_COMMAND = "breve-sizer mismatch (make tables)"
SIGNOFF_COMMAND = "signoff run signoff/rectifier.toml, prediction bench on the extracted mos_resistor"


class ReportError(Exception):
    """An input of the report that is missing or can't be read. The message is one line."""


def _direct(path):
    try:
        data = yaml.safe_load(Path(path).read_text(encoding="utf-8"))
        return data["command"], data["core"], {key: float(value) for key, value in data["sigma_pct"].items()}
    except (OSError, yaml.YAMLError, KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{path}: can't read the direct Monte Carlo record ({error})") from None


def _simulated(signoff_folder, corner):
    log = Path(signoff_folder) / "spec" / "prediction" / corner / "run.log"
    try:
        text = log.read_text(encoding="utf-8", errors="replace")
    except OSError:
        raise ReportError(f"{log} is missing; run signoff run signoff/rectifier.toml first") from None
    return measure.read_figures(text, ("r_pos_kohm", "r_neg_kohm"))


def _percent(value, digits=1):
    return f"{value * 100:.{digits}f}%"


def _study(predictions):
    """Sections of the current-level study, all from the engine's predictions."""
    level, summary = predictions["level"], predictions["study"]
    chosen = summary["chosen_ohm"]
    charge, sigma, trim, supply, offset = (level[key] for key in ("charge", "sigma", "trim", "supply", "offset"))
    lines = [
        "",
        "## Current level",
        "",
        f"At each signal level the engine sizes the resistors, the output mirror, the core and its trim and works"
        f" the three budgets, each at its worst corner (`{SIZE_COMMAND}`). The charge loss is the share of a"
        f" half's mean that BP or BN loses at {charge['frequency'] / 1e6:g} MHz, the worst of the three 125 C"
        " corners, found by integrating the node from the catch level over two periods with the tables' diode"
        " current and node capacitance, the trim's two fingers on the node. The swing bound beside it charges the node's capacitance at the peak all the way from the"
        " catch level to the peak's gate voltage. It overstates the loss, because the charge above the node's level"
        " at the end of the half comes back through the diode as the current falls. The trim margin is the lesser"
        " of two: the least room on either side of the nominal code over that corner's 3 sigma, less 1, and 1"
        " minus the largest step over half the asymmetry row. The window margin is 1 minus the least room below"
        " the nominal code over the room under which the mis-sized mirror fault still fails the gain row. The"
        " charge, trim and supply budgets guard rows of the specification, and the window only the fault. Only"
        " the level taken has its trim worked on simulated weights, and the other rows take the 32 cascodes as"
        " alike.",
        "",
        "| RA at tt | core finger W/L, fingers | charge loss | swing bound | half sigma | least room below |"
        " supply (worst corner) | margins: charge, trim, window, supply |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in summary["levels"]:
        core = row["core"]
        margins = ", ".join(f"{row['margins'][name] * 100:+.0f}%" for name in study.BUDGETS)
        mark = " (chosen)" if row["ra_ohm"] == chosen else ""
        lines.append(f"| {row['ra_ohm'] / 1e3:g} kOhm{mark} | {core['w']:g}/{core['l']:g} um,"
                     f" {core['nf'] * core['units']} | {row['loss']:.3f} | {row['bound']:.3f} |"
                     f" {_percent(row['sigma_half'], 2)} | {_percent(row['room_below'], 2)} |"
                     f" {row['supply'] * 1e6:.1f} uA ({row['supply_corner']}) | {margins} |")

    met = [row for row in summary["levels"] if study.meets(row["margins"])]
    if summary["status"] == "all":
        least = min(level["margins"].values())
        if len(met) == 1:
            why = f"RA = {chosen / 1e3:g} kOhm is the only level that meets every budget (least margin {least * 100:+.0f}%)."
        else:
            why = (f"RA = {chosen / 1e3:g} kOhm meets every budget with the largest least margin"
                   f" ({least * 100:+.0f}%) of the {len(met)} levels that meet them.")
    elif summary["status"] == "binding":
        why = (f"No level meets every budget. RA = {chosen / 1e3:g} kOhm meets the charge, trim and supply budgets"
               f" with the best window margin ({level['margins']['window'] * 100:+.0f}%), so the mis-sized mirror"
               " fault can't be caught by the gain row and stays on signoff/pending as a miss.")
    else:
        why = (f"No level meets the charge, trim and supply budgets together. RA = {chosen / 1e3:g} kOhm comes"
               f" nearest and is sized, and it fails {summary['failing']}. Its misses stand on signoff/pending.")
    lines += ["", why, ""]

    # Core and charge
    core, output = level["core"], level["output"]
    lines += [
        "### Core and charge loss",
        "",
        f"The core is {core['units']} units of {core['nf']} finger{'s' if core['nf'] != 1 else ''} of"
        f" {core['w']:g}/{core['l']:g} um a device"
        f" ({core['model']}), chosen from {level['candidates']} candidates that fit the headroom at every corner."
        f" At {charge['corner']} the node holds {charge['capacitance_f'] * 1e15:.0f} fF at the peak, the catch"
        f" sits at {charge['catch_v']:.3f} V, the swing to the peak's gate voltage is {charge['swing_v'] * 1e3:.0f} mV"
        f" and the node ends the half {(charge['end_v'] - charge['catch_v']) * 1e3:.0f} mV above the catch."
        f" The loss is {charge['loss']:.3f} and the swing bound {charge['bound']:.3f}.",
        "",
        "| corner | charge loss | swing bound |",
        "|---|---|---|",
    ]
    for corner, entry in charge["corners"].items():
        lines.append(f"| {corner} | {entry['loss']:.3f} | {entry['bound']:.3f} |")
    lines += [
        "",
        "| corner | peak input current (uA) | core gate at the peak (V) | catch level (V) | untrimmed gain | half sigma |",
        "|---|---|---|---|---|---|",
    ]
    for corner in tables.CORNERS:
        lines.append(f"| {corner} | {level['peaks'][corner] * 1e6:.2f} | {level['gate'][corner]:.3f} |"
                     f" {level['catch_level'][corner]:.3f} | {level['gain_untrimmed'][corner]:.4f} |"
                     f" {_percent(sigma['half_corners'][corner], 2)} |")
    lines += [
        "",
        f"The output mirror M23/M24 is {output['fingers']} fingers of {output['w']:g}/{output['l']:g} um a device"
        f" ({output['model']}). The untrimmed gain is each corner's, relative to tt, from the drain voltages of"
        " M20 and M24 against their diodes.",
        "",
        "### Gain sigma of each half",
        "",
        "Signed sigmas at tt from the fitted coefficients. The resistor nulls enter at the 100 mV trim point. The"
        " feed terms are the conveyor's copies as the input path draws them (M6P over M3, and M7N over M2 with M9"
        " over M8), at each corner's peak current. The"
        " mirror terms at the other corners scale with their gm/ID, and each corner's half sigma is in the table"
        " above.",
        "",
        "| term | positive half | negative half |",
        "|---|---|---|",
        f"| core mirror | {_percent(sigma['core'], 2)} | {_percent(sigma['core'], 2)} |",
        f"| output mirror | {_percent(sigma['output'], 2)} | {_percent(sigma['output'], 2)} |",
        f"| RA against RB | {_percent(sigma['resistance'], 2)} | {_percent(sigma['resistance'], 2)} |",
        f"| feed copies | {_percent(sigma['feed_positive'], 2)} | {_percent(sigma['feed_negative'], 2)} |",
        f"| resistor nulls | {_percent(sigma['offset_positive'], 2)} | {_percent(sigma['offset_negative'], 2)} |",
        f"| total | {_percent(sigma['positive'], 2)} | {_percent(sigma['negative'], 2)} |",
        "",
        "### Trim",
        "",
    ]
    lines += [
        f"Two fingers of M20's own finger ({core['w']:g}/{core['l']:g} um) feed node T, and 32 equal cascodes split"
        " their current. One always goes to a dump at VDD, and the code's bits steer groups of 1, 2, 4, 8 and 16 to S"
        " or to the dump, so the main current passes no switch. The LSB weighs"
        f" {trim['unit']:.4f} um of M20's width, the nominal code is {trim['nominal_code']} and one nominal step moves"
        f" the gain by {_percent(trim['step'], 2)}. The weights are"
        f" {'simulated at each corner (every code of the splitter at the peak, and at a tenth of it for the steps)' if trim['simulated'] else 'taken as equal shares'},"
        f" and on them the trim {'covers' if trim['covers'] else 'does not cover'} each corner's 3 sigma"
        f" (at tt {_percent(3 * sigma['half'], 2)}) on both sides. The mis-sized mirror fault fails the gain row"
        f" where the room below is under {_percent(level['fault_room'], 2)}, and the study holds the least room"
        f" below at {_percent(level['window_room'], 2)} or less.",
        "",
        "| corner | room below the nominal code | room above | largest step | T at the peak (V) | T over M20T's saturation voltage (V) |",
        "|---|---|---|---|---|---|",
    ]
    levels, margins = trim.get("t_level") or {}, trim.get("t_margin") or {}
    for corner in tables.CORNERS:
        t_level = f"{levels[corner]:.3f}" if corner in levels else "not run"
        t_margin = f"{margins[corner]:.3f}" if corner in margins else "not run"
        lines.append(f"| {corner} | {_percent(trim['room_below'][corner], 2)} | {_percent(trim['room_above'][corner], 2)} |"
                     f" {_percent(trim['largest_step'][corner], 2)} | {t_level} | {t_margin} |")

    # Supply
    worst = supply["corners"][supply["corner"]]
    lines += [
        "",
        "### Supply",
        "",
        f"At {supply['corner']}, the worst corner. The pair currents come from the tables at the null. The feeds,"
        " the bias branches and the signal are counted from their currents, with the bias currents from the"
        " planning values of spec/rectifier.yaml.",
        "",
        "| branch | current (uA) |",
        "|---|---|",
    ]
    for name, value in worst["branches"].items():
        lines.append(f"| {name} | {value * 1e6:.1f} |")
    lines += [
        f"| total | {worst['total'] * 1e6:.1f} |",
        "",
        "### Resistors and output offset",
        "",
    ]
    for name, key in (("RA", "resistor"), ("RB", "rb"), ("VREF replica", "replica")):
        entry = level[key]
        lines.append(f"- {name}: {entry['nf']} finger{'s' if entry['nf'] > 1 else ''} of {entry['w']:g}/{entry['l']:g}"
                     f" um a device.")
    lines += [
        "",
        f"RB's null against the replica's gives an output offset of {offset['sigma'] * 1e3:.2f} mV signed sigma"
        f" (RB {offset['rb_null'] * 1e3:.2f} mV, replica {offset['replica_null'] * 1e3:.2f} mV), which is"
        f" {_percent(offset['share'], 0)} of the {offset['sigma'] / offset['share'] * 1e3:.2f} mV mean at the"
        " small peak. The trim can't remove it.",
    ]
    return lines


def _mv(value):
    return f"{value * 1e3:.0f}"


def _degrees(value):
    return "none" if value is None else f"{value:.0f}"


def _input_path(predictions):
    """Sections of the input path, all from the engine's predictions."""
    path = predictions["input_path"]
    corners, budget, catch = path["corners"], path["budget"], path["catch"]
    devices = path["devices"]
    points = [conveyor.point_name(offset) for offset in conveyor.POINTS]
    lines = [
        "",
        "## Input path",
        "",
        f"Every figure of this section is from `{SIZE_COMMAND}`. The conveyor's devices are sized from the gm/ID"
        " tables, and its loop, feeds, idle currents, offset and supply are read from ngspice runs of the rendered"
        " path with RA on node A and a core on each of BP and BN, their outputs at 1.2 V. The circuit is described"
        " in the Input path document.",
        "",
        "### Conveyor",
        "",
        f"M2 has {devices['M2']['nf']} fingers of {devices['M2']['w']:g}/{devices['M2']['l']:g} um and M3"
        f" {devices['M3']['nf']} of {devices['M3']['w']:g}/{devices['M3']['l']:g} um, the fewest that reach 1.3 times"
        " each corner's peak half current with X at most 0.9 V and Y at least 0.45 V. Each cascode has eight low-VT"
        f" fingers for each of its device's. The OTA's tail is {path['tail'] * 1e6:.0f} uA.",
        "",
        "| corner | M2 idle (uA) | M3 idle (uA) | offset VIN - A (mV) | supply at VREF (uA) | worst feed error (nA) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in tables.CORNERS:
        entry = corners[corner]
        lines.append(f"| {corner} | {entry['idle']['sink'] * 1e6:.2f} | {entry['idle']['source'] * 1e6:.2f} |"
                     f" {entry['offset'] * 1e3:+.2f} | {entry['supply'] * 1e6:.1f} | {entry['feed_error'] * 1e9:.1f} |")
    worst = path["worst_feed"]
    lines += [
        "",
        f"The worst feed error is {worst['error'] * 1e9:.1f} nA at {worst['corner']} against"
        f" {worst['limit'] * 1e9:.0f} nA. It is what each feed drives into its core at VREF +/- 10 mV beyond RA's"
        " own current once the feed's gain at VREF +/- 100 mV is taken out, the idle half's forward current"
        " included.",
        "",
        "### Loop",
        "",
        f"Phase margin of the loop broken at MO2's gate, in degrees, at VREF and VREF +/- 10, 30 and 100 mV (columns up and down). A MIM"
        f" capacitor of {path['compensation'] * 1e15:g} fF from A to X and its twin from A to Y compensate it, the"
        f" least of {', '.join(f'{value * 1e15:g}' for value in path['compensation_choices'])} fF that keeps"
        f" {path['phase_limit']:g} degrees at every corner and point"
        + ("" if path["phase_met"] else " (none does, so the largest is drawn)") + ". The loop gain is at VREF and"
        " 100 kHz.",
        "",
        "| corner | " + " | ".join(points) + " | least | loop gain (dB) |",
        "|---|" + "---|" * (len(points) + 2),
    ]
    for corner in tables.CORNERS:
        entry = corners[corner]
        lines.append(f"| {corner} | " + " | ".join(_degrees(entry["loop"][point]["margin"]) for point in points)
                     + f" | {_degrees(entry['least_margin'])} | {entry['gain_100khz_db']:.1f} |")

    # Catch
    lines += [
        "",
        "### Catch",
        "",
        f"The catch's level is aimed at {catch['target']:.3f} V at tt and moves by {catch['move'] * 1e3:.1f} mV at"
        f" ff_hot from 1 nA to the largest reverse current, {catch['reverse'] * 1e6:.1f} uA, against 30 mV. Its"
        f" load draws {catch['load_current'] * 1e9:.0f} nA at that corner.",
        "",
        "| corner | " + " | ".join(tables.CORNERS) + " |",
        "|---|" + "---|" * len(tables.CORNERS),
        "| catch level (V) | " + " | ".join(f"{catch['levels'][corner]:.3f}" for corner in tables.CORNERS) + " |",
        "",
        "### Input range, equations (7) and (8)",
        "",
        "The conveyor's range is how far VIN goes from VREF before S or OUT leaves its range by equation (8), each"
        " half carrying (VIN - VREF) / RA (span searched: 450 mV). Equation (7) of the reference paper for the"
        " published follower (5/1 um devices at 10 uA, a = 1) is given beside it, a negative figure meaning no range"
        " at all.",
        "",
        "| corner | conveyor (mV) | published below (mV) | published above (mV) |",
        "|---|---|---|---|",
    ]
    for corner in tables.CORNERS:
        entry, published = corners[corner]["range"], path["published"][corner]
        lines.append(f"| {corner} | {_mv(entry['below'])} ({entry['below_device']}) | {_mv(published['below'])} |"
                     f" {_mv(published['above'])} |")
    lines += [
        "",
        "Equation (8) in this circuit: each node's span over VIN = VREF +/- 100 mV and its margin to what bounds it"
        " (the clip copy below BP and BN at the full control current, M6PC and M9C above them, M20 below S, M24"
        " above OUT). The figure is the least margin in mV.",
        "",
        "| corner | BP | BN | S | OUT |",
        "|---|---|---|---|---|",
    ]
    for corner in tables.CORNERS:
        nodes = corners[corner]["nodes"]
        lines.append(f"| {corner} | " + " | ".join(f"{nodes[name]['low']:.3f} to {nodes[name]['high']:.3f} V,"
                                                   f" {_mv(nodes[name]['margin'])}" for name in ("BP", "BN", "S", "OUT"))
                     + " |")

    # Predictions
    lines += [
        "",
        "### Predictions",
        "",
        "RA, the input range and the control current at which each half clips fully, at every corner.",
        "",
        "| corner | RA (kOhm) | range below / above VREF (mV) | full-clip control current, positive / negative (uA) |",
        "|---|---|---|---|",
    ]
    for corner in tables.CORNERS:
        entry = corners[corner]
        lines.append(f"| {corner} | {entry['ra_ohm'] / 1e3:.2f} | {_mv(entry['range']['below'])} /"
                     f" {_mv(entry['range']['above'])} | {entry['clip_current']['positive'] * 1e6:.2f} /"
                     f" {entry['clip_current']['negative'] * 1e6:.2f} |")

    # Budget
    mean_limit = budget["limit"]
    lines += [
        "",
        f"### 10 mV budget at {budget['corner']}",
        "",
        "Each term's share of the half-wave mean at 10 mV peak. The tracking term is node A's mean over VIN's in a"
        " 10 mV, 100 kHz transient of the path, less one. The feeds' term is pi d / (4 A) for the worst feed error d"
        f" at that corner, and the offset's (Vos / 10 mV)^2 / 2 for Vos = {budget['ota_offset'] * 1e3:+.2f} mV.",
        "",
        "| term | share of the mean |",
        "|---|---|",
        f"| feed errors | {_percent(budget['feeds'], 2)} |",
        f"| tracking | {_percent(budget['tracking'], 2)} |",
        f"| offset | {_percent(budget['offset_alone'], 3)} |",
        f"| catch leakage ({budget['catch_leak'] * 1e12:.0f} pA) | {_percent(budget['catch'], 3)} |",
        f"| systematic, magnitudes added | {_percent(budget['systematic'], 2)} |",
        f"| output offset, signed sigma | {_percent(budget['output_sigma'], 2)} |",
        f"| systematic plus one sigma | {_percent(budget['with_sigma'], 2)} |",
        "",
        f"The limit is {_percent(mean_limit, 0)}. The systematic terms alone "
        + ("stay within it." if budget["systematic"] <= mean_limit else "exceed it, so the budget does not close.")
        + " The budget has no term for the conveyor's input offset with mismatch, which is the largest term of the"
        " small-input error on Monte Carlo samples (the small_signal stretch row).",
    ]
    return lines


def render(predictions, table_folder, coefficients, direct_paths, signoff_folder):
    lines = [
        f"<!-- generated by {GENERATOR}; edit the generator, not this file -->",
        "# Sizing",
        "",
        "The sizing engine reads spec/rectifier.yaml, looks up every device in gm/ID tables that it"
        " extracts from the kit itself, and writes build/sizing/sizes.json for the cells and"
        " build/sizing/predictions.json for the prediction bench. This page is written by"
        f" `{GENERATOR.split(' (')[0]}` from those files and from the last sign-off run, and each table names the"
        " command that made its numbers.",
        "",
        "## gm/ID tables",
        "",
        f"Made by `{TABLES_COMMAND}`: one ngspice sweep a device and corner through"
        f" {tables.MODELS_PATH}, at all seven locked corners. Each point holds ID/W, gm/ID, gm/gds, VT, VDSAT,"
        " Cgg/W, the drain's own capacitance per width and the capacitance per width of the node when gate and"
        " drain are tied. Drains are drawn with 0.29 um of diffusion, as Magic extracts them. Lookups interpolate"
        " linearly (on logarithms of L, W, ID/W, gm/gds and the capacitances) and refuse a point outside the grid.",
        "",
        "| axis | from | to | points |",
        "|---|---|---|---|",
    ]
    sample = tables.load_tables(table_folder, devices=["nfet_01v8"], corners=["tt"])["nfet_01v8", "tt"]
    for axis, (low, high, count) in sample.ranges().items():
        lines.append(f"| {axis} ({tables.UNITS[axis]}) | {low:g} | {high:g} | {count} |")
    lines += ["", f"Devices: {', '.join(tables.DEVICES)}. PMOS values are magnitudes.", ""]

    # Mismatch
    lines += [
        "## Mismatch",
        "",
        f"Made by `{MISMATCH_COMMAND}` from the kit's own Monte Carlo (section {coefficients['section']},"
        f" {coefficients['pairs']} pairs an area, seed {coefficients['seed']}). Each coefficient is the signed"
        " sigma of a matched pair's difference times sqrt(W L).",
        "",
        "| device | A of VT difference (mV um) | largest residual | A of current-factor ratio (% um) | largest residual |",
        "|---|---|---|---|---|",
    ]
    for device, entry in coefficients["devices"].items():
        lines.append(f"| {device} | {entry['A_vt_mv_um']:.3f} | {entry['residual_vt'] * 100:.0f}% |"
                     f" {entry['A_beta_pct_um']:.3f} | {entry['residual_beta'] * 100:.0f}% |")
    lines += [
        "",
        "The VT coefficient grows for narrow and short devices, so the engine uses a fit of"
        " A(W, L) = A_wide + a / W + b / L to every size, by least squares on the relative error:",
        "",
        "| device | A_wide (mV um) | a (mV um2) | b (mV um2) | largest residual |",
        "|---|---|---|---|---|",
    ]
    for device, entry in coefficients["devices"].items():
        geometry = entry["vt_geometry"]
        lines.append(f"| {device} | {geometry['wide_mv_um']:.3f} | {geometry['narrow_mv_um2']:.3f} |"
                     f" {geometry['short_mv_um2']:.3f} | {geometry['residual'] * 100:.0f}% |")
    lines += [
        "",
        "The points behind the fit, each the signed sigma over the pairs of one area:",
        "",
        "| device | W/L (um) | sigma of VT difference (mV) | sigma of current-factor ratio (%) |",
        "|---|---|---|---|",
    ]
    for device, entry in coefficients["devices"].items():
        for point in entry["points"]:
            lines.append(f"| {device} | {point['w']:g}/{point['l']:g} | {point['vt_sigma_v'] * 1e3:.3f} |"
                         f" {point['beta_sigma'] * 100:.3f} |")
    lines += [
        "",
        "The kit draws VT mismatch alone, so the current-factor figures are what a VT draw leaves through"
        " mobility.",
    ]

    lines += [
        "",
        "The core mirror's signed sigma predicted from the geometry fit and the table's gm/ID at each current"
        f" (`{GENERATOR.split(' (')[0]}`), beside direct runs on the extracted cell:",
        "",
        "| core, a side | current | gm/ID (1/V) | predicted signed sigma | direct signed sigma | difference |",
        "|---|---|---|---|---|---|",
    ]
    commands = []
    for direct_path in direct_paths:
        command, core, measured = _direct(direct_path)
        commands.append(command)
        found = tables.load_tables(table_folder, devices=[core["model"]], corners=["tt"])
        mirror = engine.mirror_sigma(core, found, coefficients)
        name = f"{core['units']} x {core['nf']} finger{'s' if core['nf'] != 1 else ''} of {core['w']:g}/{core['l']:g} um"
        for current in sorted(mirror["currents"], key=lambda value: float(value.rstrip("u"))):
            entry = mirror["currents"][current]
            direct = measured.get(current)
            if direct is None:
                raise ReportError(f"{direct_path} has no sigma at {current}")
            difference = (entry["sigma_pct"] / direct - 1) * 100
            lines.append(f"| {name} | {current.rstrip('u')} uA | {entry['gm_id']:.2f} | {entry['sigma_pct']:.2f}% |"
                         f" {direct:.2f}% | {difference:+.1f}% |")
    lines += ["", f"The direct runs come from `{'`, `'.join(sorted(set(commands)))}` with each core drawn."]

    lines += _study(predictions)
    try:
        lines += _input_path(predictions)
    except (KeyError, TypeError, IndexError) as error:
        raise ReportError(f"the predictions have no complete input path ({error!r} is missing or garbled);"
                          " run breve-sizer size again") from None

    # Resistance
    resistor = predictions["resistor"]
    lines += [
        "",
        "## Input resistor",
        "",
        f"Equation (1) with K = gm / VDT and VDT = VDD/2 - VT from the table at VGS = VDS = VDD/2 gives the unit"
        f" W/L {resistor['w']:g}/{resistor['l']:g} um for RA = {predictions['ra_target_ohm'] / 1e3:g} kOhm at tt"
        f" (`{SIZE_COMMAND}`). The simulated secants at +/-100 mV come from `{SIGNOFF_COMMAND}`, and the error is the"
        " worse side's |R / R_predicted - 1|.",
        "",
        "| corner | VT (V) | VDT (V) | pair current at the null (uA) | predicted RA (kOhm) | simulated r_pos / r_neg (kOhm) | error |",
        "|---|---|---|---|---|---|---|",
    ]
    worst = 0.0
    for corner in tables.CORNERS:
        point = resistor["corners"][corner]
        simulated = _simulated(signoff_folder, corner)
        error = measure.resistance_error(simulated["r_pos_kohm"], simulated["r_neg_kohm"], point["ra_ohm"])
        worst = max(worst, error)
        lines.append(f"| {corner} | {point['vt']:.3f} | {point['vdt']:.3f} | {point['current'] * 1e6:.2f} |"
                     f" {point['ra_ohm'] / 1e3:.2f} |"
                     f" {simulated['r_pos_kohm']:.2f} / {simulated['r_neg_kohm']:.2f} | {error:.1f}% |")
    lines += [
        "",
        f"The worst error is {worst:.1f}% against the specification's 15%.",
        "",
    ]
    if not math.isfinite(worst):
        raise ReportError("the resistance error is not a number")
    return "\n".join(lines)
