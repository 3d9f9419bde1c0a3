"""gm/ID tables of the kit's transistors, extracted from ngspice sweeps and read back by interpolation."""

import gzip
import io
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from breve_sizer import ngspice

MODELS_PATH = "libs.tech/combined/sky130.lib.spice"
PDK = "sky130A"

# Device type of each kit device that gets a table
DEVICES = {"nfet_01v8": "n", "pfet_01v8": "p", "nfet_01v8_lvt": "n", "pfet_01v8_lvt": "p"}

# The kit bins pfet_01v8_lvt from L = 0.35 um only, so its grid starts there
SHORTEST = {"pfet_01v8_lvt": 0.35}

# The seven locked corners: process section and temperature
CORNERS = {
    "tt": ("tt", 27), "tt_cold": ("tt", -40), "tt_hot": ("tt", 125),
    "ss_cold": ("ss", -40), "ss_hot": ("ss", 125),
    "ff_cold": ("ff", -40), "ff_hot": ("ff", 125),
}

AXES = ("l", "w", "vsb", "vds", "vgs")
QUANTITIES = ("id_w", "gm_id", "gm_gds", "vt", "vdsat", "cgg_w", "cdd_w", "cdiode_w")
UNITS = {"l": "um", "w": "um", "vsb": "V", "vds": "V", "vgs": "V", "id_w": "A/um", "gm_id": "1/V",
         "gm_gds": "", "vt": "V", "vdsat": "V", "cgg_w": "F/um", "cdd_w": "F/um", "cdiode_w": "F/um"}

# Operating-point outputs of the kit's BSIM4 instance, in table order before scaling. The
# transcapacitances cgd and cdg are kept with their signs.
OUTPUTS = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cdd", "capbd", "cgd", "cdg")

# Source and drain as Magic extracts a single finger: 0.29 um of diffusion beyond the gate
DIFFUSION = 0.29


# Quantities that span decades are interpolated on their logarithms
LOGARITHMIC = ("id_w", "cgg_w", "cdd_w", "cdiode_w", "gm_gds")


class TableError(Exception):
    """A table that can't be built, read or looked up. The message is one line."""


def _steps(start, stop, step):
    count = int(round((stop - start) / step))
    return tuple(round(start + index * step, 6) for index in range(count + 1))


@dataclass(frozen=True)
class Grid:
    lengths: tuple
    widths: tuple
    vsb: tuple
    vds: tuple
    vgs: tuple

    def axes(self):
        return {"l": self.lengths, "w": self.widths, "vsb": self.vsb, "vds": self.vds, "vgs": self.vgs}

    def points(self):
        return math.prod(len(values) for values in self.axes().values())


# Full tables, and the small one committed as a test fixture
GRID = Grid(
    lengths=(0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0),
    widths=(0.5, 1.0, 2.0, 4.0, 8.0),
    vsb=(0.0, 0.3, 0.6, 0.9),
    vds=_steps(0.1, 1.8, 0.1),
    vgs=_steps(0.1, 1.8, 0.025),
)
FIXTURE_GRID = Grid(
    lengths=(0.5, 4.0),
    widths=(1.0, 2.0, 4.0),
    vsb=(0.0,),
    vds=_steps(0.3, 1.8, 0.3),
    vgs=_steps(0.3, 1.8, 0.05),
)


def device_grid(device, grid):
    """The grid with every length below the device's shortest raised to it."""
    shortest = SHORTEST.get(device)
    if shortest is None:
        return grid
    lengths = tuple(sorted({max(length, shortest) for length in grid.lengths}))
    return Grid(lengths, grid.widths, grid.vsb, grid.vds, grid.vgs)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    return Path(root)


def models_file(kit=PDK):
    path = kit_root() / kit / MODELS_PATH
    if not path.is_file():
        raise TableError(f"no {kit} under PDK_ROOT ({kit_root()}): {path} is missing")
    return path


def table_path(folder, device, corner, compressed=True):
    return Path(folder) / f"{device}__{corner}.csv{'.gz' if compressed else ''}"


# Extraction deck

def _instances(device, grid):
    return [(index, length, width)
            for index, (length, width) in enumerate((l, w) for l in grid.lengths for w in grid.widths)]


def _vector(index, device, output):
    return f"@m.x{index}.msky130_fd_pr__{device}[{output}]"


def deck(device, corner, grid, models):
    """ngspice deck that sweeps every (L, W) instance of one device at one corner."""
    if device not in DEVICES:
        raise TableError(f"no table for device {device!r} (known: {', '.join(DEVICES)})")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r} (known: {', '.join(CORNERS)})")
    process, temperature = CORNERS[corner]
    grid = device_grid(device, grid)

    # PMOS is swept with its source at 0, so gate and drain go negative and the body positive
    sign = -1 if DEVICES[device] == "p" else 1
    instances = _instances(device, grid)
    lines = [
        f"* {device} at {corner}: every (L, W) of the table on shared gate, drain and body",
        f".lib {models} {process}",
        f".temp {temperature}",
        "Vg g 0 0",
        "Vd d 0 0",
        "Vb b 0 0",
    ]
    for index, length, width in instances:
        area, perimeter = width * DIFFUSION, 2 * (width + DIFFUSION)
        lines.append(f"X{index} d g 0 b sky130_fd_pr__{device} W={width:g} L={length:g} nf=1"
                     f" ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")

    vectors = [_vector(index, device, output) for index, _, _ in instances for output in OUTPUTS]
    vgs, vds = grid.vgs, grid.vds
    step_g = (vgs[-1] - vgs[0]) / max(len(vgs) - 1, 1)
    step_d = (vds[-1] - vds[0]) / max(len(vds) - 1, 1)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save v(d) " + " ".join(vectors)]
    for number, vsb in enumerate(grid.vsb):
        lines += [
            f"alter vb dc = {-sign * vsb:g}",
            f"dc vg {sign * vgs[0]:g} {sign * vgs[-1]:g} {sign * step_g:g}"
            f" vd {sign * vds[0]:g} {sign * vds[-1]:g} {sign * step_d:g}",
            f"wrdata vsb{number}.txt v(d) " + " ".join(vectors),
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _read_sweep(text, source, device, grid):
    """Array [instance, output, vds, vgs] from one wrdata file."""
    names, data = ngspice.read_wrdata(text, source, len(grid.vds) * len(grid.vgs), TableError)

    # Rows must run VGS fastest and VDS slowest, on the grid's own values
    gate = np.tile(grid.vgs, len(grid.vds))
    drain = np.repeat(grid.vds, len(grid.vgs))
    if "v(d)" not in names or not (np.allclose(np.abs(data[:, 0]), gate, atol=1e-6)
                                   and np.allclose(np.abs(data[:, names.index("v(d)")]), drain, atol=1e-6)):
        raise TableError(f"{source}: the sweep's gate and drain voltages are not the grid's")
    instances = _instances(device, grid)
    result = np.empty((len(instances), len(OUTPUTS), len(grid.vds), len(grid.vgs)))
    for index, _, _ in instances:
        for number, output in enumerate(OUTPUTS):
            name = _vector(index, device, output)
            if name not in names:
                raise TableError(f"{source}: no column {name}")
            result[index, number] = data[:, names.index(name)].reshape(len(grid.vds), len(grid.vgs))
    return result


def _quantities(raw, width):
    """Table quantities from the raw outputs of one instance, all as magnitudes."""
    current, gm, gds, vth, vdsat, cgg, cdd, junction = (np.abs(raw[number]) for number in range(8))
    gate_drain, drain_gate = raw[8], raw[9]
    if np.any(current <= 0) or np.any(gm <= 0) or np.any(gds <= 0):
        raise TableError("a swept device carries no current, gm or gds at some point of the grid")
    if np.any(cgg + cdd + junction + gate_drain + drain_gate <= 0):
        raise TableError("a swept device has no positive capacitance with gate and drain tied")
    return {
        "id_w": current / width,
        "gm_id": gm / current,
        "gm_gds": gm / gds,
        "vt": vth,
        "vdsat": vdsat,
        "cgg_w": cgg / width,
        "cdd_w": (cdd + junction) / width,
        # Gate and drain tied, as in a diode: the transcapacitances between them take charge back
        "cdiode_w": (cgg + cdd + junction + gate_drain + drain_gate) / width,
    }


def extract(device, corner, grid=GRID, kit=PDK):
    """Run the sweep of one device at one corner and return the table as a Table."""
    models = models_file(kit)
    grid = device_grid(device, grid)
    outputs = [f"vsb{number}.txt" for number in range(len(grid.vsb))]
    texts = ngspice.run(deck(device, corner, grid, models), f"table_{device}_{corner}", outputs, TableError)
    sweeps = [_read_sweep(texts[name], f"{device} at {corner}, {name}", device, grid) for name in outputs]

    shape = tuple(len(values) for values in grid.axes().values())
    values = {name: np.empty(shape) for name in QUANTITIES}
    for index, length, width in _instances(device, grid):
        l_index, w_index = grid.lengths.index(length), grid.widths.index(width)
        for vsb_index, sweep in enumerate(sweeps):
            for name, array in _quantities(sweep[index], width).items():
                values[name][l_index, w_index, vsb_index] = array
    return Table(device, corner, grid.axes(), values)


# Storage

def _position(axis, values):
    """Cell index and fraction of each value on an increasing axis."""
    index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, len(axis) - 2)
    fraction = (values - axis[index]) / (axis[index + 1] - axis[index])
    return index, fraction


class Table:
    """One device at one corner: values of each quantity on the grid of l, w, vsb, vds, vgs."""

    def __init__(self, device, corner, axes, values):
        self.device = device
        self.corner = corner
        self.axes = {name: np.asarray(axes[name], dtype=float) for name in AXES}
        self.values = values
        self._interpolators = {}
        self._slices = {}

    def save(self, path, generator):
        """Write the table as CSV (gzip when the name ends in .gz), generator named on the first line."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        mesh = np.meshgrid(*(self.axes[name] for name in AXES), indexing="ij")
        columns = [axis.ravel() for axis in mesh] + [self.values[name].ravel() for name in QUANTITIES]
        buffer = io.StringIO()
        buffer.write(f"# generated by {generator}\n")
        buffer.write(f"# {self.device} {self.corner}\n")
        buffer.write(",".join(f"{name}[{UNITS[name]}]" if UNITS[name] else name for name in AXES + QUANTITIES))
        buffer.write("\n")
        np.savetxt(buffer, np.column_stack(columns), delimiter=",", fmt="%.7g")
        data = buffer.getvalue().encode()
        temporary = path.with_name(f".{path.name}.tmp")
        if path.suffix == ".gz":
            data = gzip.compress(data, compresslevel=4, mtime=0)
        temporary.write_bytes(data)
        os.replace(temporary, path)

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            raw = path.read_bytes()
            text = (gzip.decompress(raw) if path.suffix == ".gz" else raw).decode()
        except (OSError, EOFError, gzip.BadGzipFile, UnicodeDecodeError) as error:
            raise TableError(f"{path}: can't read the table ({error})") from None
        lines = text.splitlines()
        if len(lines) < 3 or not lines[0].startswith("# generated by ") or not lines[1].startswith("# "):
            raise TableError(f"{path}: not a breve-sizer table")
        if len(lines) < 4:
            raise TableError(f"{path}: the table holds no rows")
        fields = lines[1][2:].split()
        if len(fields) != 2:
            raise TableError(f"{path}: second line must name the device and corner")
        device, corner = fields
        names = [name.split("[")[0] for name in lines[2].split(",")]
        if names != list(AXES + QUANTITIES):
            raise TableError(f"{path}: columns are {', '.join(names)}, expected {', '.join(AXES + QUANTITIES)}")
        try:
            data = np.loadtxt(io.StringIO("\n".join(lines[3:])), delimiter=",", ndmin=2)
        except ValueError as error:
            raise TableError(f"{path}: unreadable row ({error})") from None
        if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
            raise TableError(f"{path}: rows must hold {len(names)} finite numbers")

        axes = {name: np.unique(data[:, index]) for index, name in enumerate(AXES)}
        shape = tuple(len(axes[name]) for name in AXES)
        if math.prod(shape) != data.shape[0]:
            raise TableError(f"{path}: {data.shape[0]} rows do not fill a grid of {' x '.join(map(str, shape))}")
        order = np.lexsort([data[:, index] for index in reversed(range(len(AXES)))])
        data = data[order]
        mesh = np.meshgrid(*(axes[name] for name in AXES), indexing="ij")
        for index, name in enumerate(AXES):
            if not np.array_equal(data[:, index], mesh[index].ravel()):
                raise TableError(f"{path}: rows do not fill the grid (axis {name})")
        values = {name: data[:, len(AXES) + index].reshape(shape) for index, name in enumerate(QUANTITIES)}
        return cls(device, corner, axes, values)

    # Lookup

    def _interpolator(self, name):
        from scipy.interpolate import RegularGridInterpolator

        if name not in self._interpolators:
            # Lengths and widths are spaced by factors of two and ID/W and Cgg/W span decades,
            # so those are interpolated on logarithms
            coordinates = [np.log(self.axes[axis]) if axis in ("l", "w") else self.axes[axis] for axis in AXES]
            values = self.values[name]
            if name in LOGARITHMIC:
                values = np.log(values)
            self._interpolators[name] = RegularGridInterpolator(coordinates, values, method="linear")
        return self._interpolators[name]

    def lookup(self, name, l, w, vgs, vds, vsb=0.0):
        """One quantity at one point, interpolated. A point outside the grid is refused."""
        if name not in QUANTITIES:
            raise TableError(f"no quantity {name!r} in the tables (known: {', '.join(QUANTITIES)})")
        point = {"l": l, "w": w, "vsb": vsb, "vds": vds, "vgs": vgs}
        for axis in AXES:
            low, high = self.axes[axis][0], self.axes[axis][-1]
            value = point[axis]
            if not (low - 1e-9 <= value <= high + 1e-9):
                raise TableError(f"{self.device} at {self.corner}: {axis} = {value:g} is outside the table"
                                 f" ({low:g} to {high:g} {UNITS[axis]})")
            point[axis] = min(max(value, low), high)
        coordinates = [math.log(point[axis]) if axis in ("l", "w") else point[axis] for axis in AXES]
        result = float(self._interpolator(name)(coordinates)[0])
        return math.exp(result) if name in LOGARITHMIC else result

    def lookup_array(self, name, l, w, vgs, vds, vsb=0.0):
        """lookup over arrays that broadcast together. Any point outside the grid is refused."""
        if name not in QUANTITIES:
            raise TableError(f"no quantity {name!r} in the tables (known: {', '.join(QUANTITIES)})")
        arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (l, w, vsb, vds, vgs)))
        coordinates = []
        for axis, values in zip(AXES, arrays):
            low, high = self.axes[axis][0], self.axes[axis][-1]
            if np.any(values < low - 1e-9) or np.any(values > high + 1e-9) or not np.all(np.isfinite(values)):
                bad = values[(values < low - 1e-9) | (values > high + 1e-9) | ~np.isfinite(values)].ravel()[0]
                raise TableError(f"{self.device} at {self.corner}: {axis} = {bad:g} is outside the table"
                                 f" ({low:g} to {high:g} {UNITS[axis]})")
            values = np.clip(values, low, high)
            coordinates.append(np.log(values) if axis in ("l", "w") else values)
        result = self._interpolator(name)(np.stack(coordinates, axis=-1))
        return np.exp(result) if name in LOGARITHMIC else result

    def _slice(self, name, l, w):
        """The quantity over (vsb, vds, vgs) at one finger size, interpolated on log L and log W as lookup does."""
        key = (name, l, w)
        if key not in self._slices:
            for axis, value in (("l", l), ("w", w)):
                low, high = self.axes[axis][0], self.axes[axis][-1]
                if not low - 1e-9 <= value <= high + 1e-9:
                    raise TableError(f"{self.device} at {self.corner}: {axis} = {value:g} is outside the table"
                                     f" ({low:g} to {high:g} {UNITS[axis]})")
            values = self.values[name]
            if name in LOGARITHMIC:
                values = np.log(values)
            (li,), (lf,) = _position(np.log(self.axes["l"]), np.array([math.log(l)]))
            (wi,), (wf,) = _position(np.log(self.axes["w"]), np.array([math.log(w)]))
            self._slices[key] = ((1 - lf) * ((1 - wf) * values[li, wi] + wf * values[li, wi + 1])
                                 + lf * ((1 - wf) * values[li + 1, wi] + wf * values[li + 1, wi + 1]))
        return self._slices[key]

    def lookup_size(self, name, l, w, vgs, vds, vsb=0.0):
        """lookup_array at one finger size, with the voltages clipped into the grid rather than refused.

        The same multilinear interpolation, done on the size's own slice, because the engine asks
        for thousands of points of a few devices.
        """
        if name not in QUANTITIES:
            raise TableError(f"no quantity {name!r} in the tables (known: {', '.join(QUANTITIES)})")
        voltages = [np.clip(np.asarray(values, dtype=float), self.axes[axis][0], self.axes[axis][-1])
                    for axis, values in (("vgs", vgs), ("vds", vds), ("vsb", vsb))]
        vgs, vds, vsb = np.broadcast_arrays(*voltages)
        cube = self._slice(name, l, w)
        bi, bf = _position(self.axes["vsb"], vsb)
        di, df = _position(self.axes["vds"], vds)
        gi, gf = _position(self.axes["vgs"], vgs)
        result = 0.0
        for db, wb in ((0, 1 - bf), (1, bf)):
            for dd, wd in ((0, 1 - df), (1, df)):
                for dg, wg in ((0, 1 - gf), (1, gf)):
                    result = result + wb * wd * wg * cube[bi + db, di + dd, gi + dg]
        return np.exp(result) if name in LOGARITHMIC else result

    def ranges(self):
        return {axis: (float(self.axes[axis][0]), float(self.axes[axis][-1]), len(self.axes[axis])) for axis in AXES}


def load_tables(folder, devices=DEVICES, corners=CORNERS):
    """{(device, corner): Table} for every pair, from build/tables or a fixture folder."""
    tables = {}
    for device in devices:
        for corner in corners:
            path = table_path(folder, device, corner)
            if not path.is_file():
                path = table_path(folder, device, corner, compressed=False)
            if not path.is_file():
                raise TableError(f"no table of {device} at {corner} in {folder} (run make tables)")
            table = Table.load(path)
            if (table.device, table.corner) != (device, corner):
                raise TableError(f"{path} holds {table.device} at {table.corner}")
            tables[device, corner] = table
    return tables


# Building

def build(folder, devices=DEVICES, corners=CORNERS, grid=GRID, jobs=None, kit=PDK, log=print,
          generator="breve_sizer.tables.build", compressed=True):
    """Extract every table, one ngspice thread a run and jobs runs at once. Return the wall time."""
    jobs = jobs or len(os.sched_getaffinity(0))
    work = [(device, corner) for device in devices for corner in corners]
    start = time.monotonic()
    done = 0

    def one(item):
        device, corner = item
        table = extract(device, corner, grid, kit)
        table.save(table_path(folder, device, corner, compressed), generator)
        return item

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, item) for item in work]
        for future in as_completed(futures):
            device, corner = future.result()
            done += 1
            log(f"tables: {done}/{len(work)} {device} {corner} ({time.monotonic() - start:.1f} s)")
    return time.monotonic() - start
