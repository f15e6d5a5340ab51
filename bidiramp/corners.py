"""Model headers for runs outside the sign-off tool."""

import os
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    mos: str
    res: str
    cap: str
    hbt: str
    dio: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner(mos="tt", res="typ", cap="typ", hbt="typ", dio="tt", vdd=1.5, temp=27),
    "slow": Corner(mos="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", vdd=1.425, temp=-40),
    "fast": Corner(mos="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", vdd=1.575, temp=85),
}

# Crossings that the specification's supply and temperature range allows but the locked
# corners do not pair. They are run once by `make crossed`, never by sign-off or CI.
CROSSED_CORNERS = {
    "slow_cold_high_supply": Corner(
        mos="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss", vdd=1.575, temp=-40),
    "fast_hot_low_supply": Corner(
        mos="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff", vdd=1.425, temp=85),
    "slow_transistors_fast_passives": Corner(
        mos="ss", res="bcs", cap="bcs", hbt="wcs", dio="ss", vdd=1.5, temp=27),
    "slow_transistors_fast_passives_cold_low_supply": Corner(
        mos="ss", res="bcs", cap="bcs", hbt="wcs", dio="ss", vdd=1.425, temp=-40),
    "fast_transistors_slow_passives": Corner(
        mos="ff", res="wcs", cap="wcs", hbt="bcs", dio="ff", vdd=1.5, temp=27),
    "fast_transistors_slow_passives_hot_high_supply": Corner(
        mos="ff", res="wcs", cap="wcs", hbt="bcs", dio="ff", vdd=1.575, temp=85),
}

ALL_CORNERS = {**CORNERS, **CROSSED_CORNERS}


def models_folder(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set, so the model libraries cannot be found")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise RuntimeError(f"no model folder at {folder}")
    return folder


def header_text(name, seed=None, pdk_root=None):
    if name not in ALL_CORNERS:
        raise ValueError(f"unknown corner {name!r}, expected one of {', '.join(ALL_CORNERS)}")
    corner = ALL_CORNERS[name]
    models = models_folder(pdk_root)

    # the diode library has no mismatch sections
    suffix = "" if seed is None else "_mismatch"
    sections = [
        ("cornerMOSlv.lib", f"mos_{corner.mos}{suffix}"),
        ("cornerMOShv.lib", f"mos_{corner.mos}{suffix}"),
        ("cornerRES.lib", f"res_{corner.res}{suffix}"),
        ("cornerCAP.lib", f"cap_{corner.cap}{suffix}"),
        ("cornerHBT.lib", f"hbt_{corner.hbt}{suffix}"),
        ("cornerDIO.lib", f"dio_{corner.dio}"),
    ]

    title = f"* models for corner {name}" + ("" if seed is None else f", mismatch seed {seed}")
    lines = [title]
    lines += [f".lib {models / library} {section}" for library, section in sections]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    return "\n".join(lines) + "\n"


def write_header(path, name, seed=None, pdk_root=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header_text(name, seed, pdk_root))
    return path


def run_inputs(netlist, run_dir, corner, seed, default_root):
    """Cell netlist, model header and run folder of one command run.

    Under the sign-off tool they come from its environment. Otherwise the header is
    written here for the corner and seed, in default_root/CORNER[_seedN].
    """
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise RuntimeError("no cell netlist, so set SIGNOFF_NETLIST or pass --netlist")
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        run_dir = run_dir or os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise RuntimeError("SIGNOFF_HEADER is set but SIGNOFF_DIR is not")
        return Path(netlist), Path(header), Path(run_dir)

    name = corner if seed is None else f"{corner}_seed{seed}"
    run_dir = Path(run_dir or Path(default_root) / name)
    header = write_header(run_dir / "header.spice", corner, seed)
    return Path(netlist), header, run_dir
