from dataclasses import dataclass

from .spice import SimulationError

TRIM_BITS = 5


@dataclass(frozen=True)
class Variant:
    top: str
    divider: str
    pin: float                  # falling trip at the pin (V)
    sweep: tuple                # threshold sweep of the pin: start, stop, step (V)
    peak: float                 # band level at the pin (V peak)
    levels: tuple               # CW levels at 100 MHz (V peak), the last one printed as the stretch figure
    stretch: str
    rf: str                     # transistor bench of the closed loops
    plain: str = None           # transistor bench of the plain pair; without one the plain pair is not modelled
    code: int = None            # trim code on TRIM4..TRIM0


VARIANTS = {
    "core": Variant(top="reuvmon", divider="divider", pin=1.10, sweep=(1.0, 1.2, 0.0005), peak=0.5,
                    levels=(0.5, 0.75, 1.0), stretch="shift_1v_mv", rf="rf.sp", plain="rf_plain.sp"),
    "io": Variant(top="reuvmon_io", divider="divider_io", pin=2.90, sweep=(2.8, 3.0, 0.0005), peak=1.0,
                  levels=(1.0, 1.5, 2.0), stretch="shift_2v_mv", rf="rf_io.sp", code=0),
}


def trim_bits(code):
    """TRIM0 first: the five bits of a two's-complement code from -16 to +15."""
    if not isinstance(code, int) or isinstance(code, bool) or not -16 <= code <= 15:
        raise SimulationError(f"trim code {code!r} is not an integer from -16 to +15")
    unsigned = code % 2 ** TRIM_BITS
    return [(unsigned >> bit) & 1 for bit in range(TRIM_BITS)]


def divider_lines(variant):
    """The divider instance of the model's circuit, and for the I/O divider the sources that hold its trim code."""
    if variant.code is None:
        return "xdivider vmon tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 bor kick 0 divider\n"
    pins = " ".join(f"trim{bit}" for bit in range(TRIM_BITS))
    lines = [f"xdivider vmon {pins} bor kick vdd vbn 0 tap4 {variant.divider}"]
    lines += [f"etrim{bit} trim{bit} 0 vdd 0 {level}" for bit, level in enumerate(trim_bits(variant.code))]
    return "\n".join(lines) + "\n"
