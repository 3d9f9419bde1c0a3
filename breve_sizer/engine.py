"""The sizing engine: specification in, sizes.json and the per-corner predictions out."""

import numpy as np

from breve_sizer import equations, input_path, mismatch, sizes, spec as spec_module, study, tables, trim

MIRROR_CURRENTS = (1e-6, 5e-6, 10e-6)


class EngineError(Exception):
    """A specification that the engine can't size. The message is one line."""


def worst(values):
    """(key, value) of the largest value. Ties go to the first key."""
    if not values:
        raise EngineError("no values to pick the worst of")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def least(values):
    """(key, value) of the smallest value. Ties go to the first key."""
    if not values:
        raise EngineError("no values to pick the least of")
    key = min(values, key=lambda name: values[name])
    return key, values[key]


def _limits(specification, resistor):
    targets = specification["targets"]

    # Equation (2) at the corner with the least VDT
    corner, vdt = least({name: point["vdt"] for name, point in resistor["corners"].items()})
    if not equations.valid(targets["peak_large"], vdt):
        raise EngineError(f"targets.peak_large: {targets['peak_large'] * 1e3:g} mV is past equation (2),"
                          f" VDT is {vdt * 1e3:.0f} mV at {corner}")

    # The input pair's standing current alone against the supply limit
    corner, current = worst({name: point["current"] for name, point in resistor["corners"].items()})
    if current >= targets["supply_max"]:
        raise EngineError(f"targets.supply_max: {targets['supply_max'] * 1e6:g} uA can't be met, the input"
                          f" resistor pair alone draws {current * 1e6:.1f} uA at {corner}")


def mirror_sigma(core, found, coefficients, currents=MIRROR_CURRENTS):
    """Predicted signed sigma of a core's ratio at each test current of the mirror bench."""
    table = found[core["model"], "tt"]
    fingers = core["nf"] * core["units"]
    area = core["w"] * fingers * core["l"]
    predictions = {}
    for current in currents:
        vgs = equations.diode_gate_voltage(table, core["w"], core["l"], current / fingers)
        gm_id = table.lookup("gm_id", core["l"], core["w"], vgs, vgs)
        sigma = mismatch.mirror_ratio_sigma(gm_id, area, coefficients, core["model"], core["w"], core["l"])
        predictions[f"{current * 1e6:g}u"] = {"vgs": vgs, "gm_id": gm_id, "sigma_pct": sigma * 100}
    return {"area_um2": area, "currents": predictions}


def _device(entry, nf=None, units=1):
    return {"model": entry["model"], "w": entry["w"], "l": entry["l"], "nf": entry["nf"] if nf is None else nf,
            "units": units}


def _sizes(specification, chosen, path):
    core = chosen["core"]
    output = chosen["output"]
    mirror = {"model": output["model"], "w": output["w"], "l": output["l"], "nf": output["fingers"] // 2, "units": 2}
    devices = {}
    for names, entry in ((("MA1", "MA2"), chosen["resistor"]), (("MB1", "MB2"), chosen["rb"]),
                         (("MR1", "MR2"), chosen["replica"])):
        for name in names:
            devices[name] = _device(entry)
    for name in ("M19", "M20", "M21", "M22"):
        devices[name] = dict(core)
    for name in ("M23", "M24"):
        devices[name] = dict(mirror)
    for name, entry in path["devices"].items():
        devices[name] = dict(entry)
    splitter = chosen["trim"]
    return {
        "targets": {"ra_kohm": chosen["ra_ohm"] / 1e3, "vdd": specification["targets"]["vdd"]},
        "feed": path["feed"],
        "devices": devices,
        "capacitors": {name: dict(entry) for name, entry in path["capacitors"].items()},
        "trim": {
            "bits": specification["trim_bits"],
            "nominal_code": splitter["nominal_code"],
            "fingers": splitter["fingers"],
            "cascode": dict(trim.CASCODE),
            "bias": dict(trim.BIAS),
        },
    }


def _summary(result):
    """One row of the study table."""
    return {
        "ra_ohm": result["ra_ohm"],
        "core": result["core"],
        "loss": result["charge"]["loss"],
        "bound": result["charge"]["bound"],
        "sigma_half": result["sigma"]["half"],
        "room_below": min(result["trim"]["room_below"].values()),
        "supply": result["supply"]["total"],
        "supply_corner": result["supply"]["corner"],
        "margins": result["margins"],
    }


def plain(value):
    """The same data with NumPy numbers and tuples turned into what JSON writes."""
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [plain(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value


def size(spec_path, tables_folder, mismatch_path, log=print):
    """Return (sizes table, predictions) for one specification file, with a line to log at every step."""
    specification = spec_module.load(spec_path)
    try:
        tables.models_file(specification["kit"])
    except tables.TableError as error:
        raise EngineError(f"kit: {error}") from None

    design = specification["design"]
    models = {design["resistor"]["model"], design["core"]["model"], design["output"]["model"]}
    models |= {design["planning"][name]["model"] for name in spec_module.PLANNING_DEVICES}
    unknown = sorted(model for model in models if model not in tables.DEVICES)
    if unknown:
        raise EngineError(f"design: no gm/ID table for {', '.join(unknown)} (known: {', '.join(tables.DEVICES)})")
    # The input path draws from every tabled device, low-VT ones included
    log(f"size: reading the gm/ID tables in {tables_folder}")
    found = tables.load_tables(tables_folder, devices=sorted(set(tables.DEVICES) | models))
    coefficients = mismatch.read(mismatch_path)

    # Equation (2) and the input pair's own current come first, at every level
    unit = design["resistor"]
    log(f"size: equation (2) and the input pair's current at {len(design['levels'])} levels")
    for target in design["levels"]:
        try:
            resistor = study.resistor_pair(found, unit["model"], target, unit["l"], unit["nf"],
                                      specification["targets"]["vdd"])
        except study.StudyError as error:
            raise EngineError(f"design.levels: {error}") from None
        _limits(specification, resistor)

    try:
        results, chosen, status = study.run(specification, found, coefficients, log=log)
    except (study.StudyError, equations.EquationError) as error:
        raise EngineError(str(error)) from None

    try:
        path = input_path.size(specification, found, chosen, log=log)
    except input_path.InputPathError as error:
        raise EngineError(f"input path: {error}") from None

    try:
        checked = sizes.check(_sizes(specification, chosen, path))
    except sizes.SizesError as error:
        raise EngineError(f"the engine's sizes fail the sizes check: {error}") from None

    predictions = {
        "spec": str(spec_path),
        "kit": specification["kit"],
        "vdd": specification["targets"]["vdd"],
        "ra_target_ohm": chosen["ra_ohm"],
        "resistor": chosen["resistor"],
        "mirror": mirror_sigma(chosen["core"], found, coefficients),
        "study": {"levels": [_summary(result) for result in results], "chosen_ohm": chosen["ra_ohm"],
                  "status": status, "failing": study.failing(chosen, study.BUDGETS)},
        "level": chosen,
        "input_path": plain(path),
    }
    return checked, predictions
