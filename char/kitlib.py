# Thresholds and index grid of the kit's Liberty

from . import libread, spice

LIB = spice.KIT / "libs.ref" / "sg13g2_stdcell" / "lib"
TEMPLATE = "TIMING_DELAY_7x7ds1"
CONSTRAINT = "CONSTRAINT_4x4"
THRESHOLDS = ["input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library"]


class KitError(Exception):
    pass


def path(corner):
    return LIB / f"sg13g2_stdcell_{corner}.lib"


def read(corner):
    """Index values (ns, pF) of the delay and constraint templates, and the thresholds."""
    try:
        library = libread.read(path(corner))
    except libread.LibertyError as e:
        if isinstance(e.__cause__, OSError):
            raise KitError(f"no kit Liberty for {corner} ({e})") from None
        raise KitError(str(e)) from None

    # Read the thresholds
    out = {"thresholds": {}}
    for name in THRESHOLDS:
        if name not in library["attrs"]:
            raise KitError(f"{path(corner)}: no {name}")
        try:
            out["thresholds"][name] = float(library["attrs"][name])
        except ValueError:
            raise KitError(f"{path(corner)}:{library['line']}: {name} is no number") from None

    # Read the templates' indexes
    for key, template in (("delay", TEMPLATE), ("constraint", CONSTRAINT)):
        found = [g for g in libread.children(library, "lu_table_template") if g["args"][:1] == [template]]
        if not found:
            raise KitError(f"{path(corner)}: no template {template}")
        try:
            out[key] = {name: libread.numbers(", ".join(args)) for name, args in found[0]["complex"].items()
                        if name.startswith("index_")}
        except ValueError as e:
            raise KitError(f"{path(corner)}:{found[0]['line']}: {template}: {e}") from None
    if len(out["delay"].get("index_1", [])) != 7 or len(out["delay"].get("index_2", [])) != 7:
        raise KitError(f"{path(corner)}: {TEMPLATE} is not 7 x 7")
    return out
