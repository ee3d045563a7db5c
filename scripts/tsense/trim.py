# ============================================================================
# trim.py  transfer constants, one-point trim and errors
# ============================================================================
import dataclasses
import math


@dataclasses.dataclass(frozen=True)
class Transfer:
    """Temperature read from a code: origin_c + code * c_per_code."""

    origin_c: float
    c_per_code: float
    trim_c: float

    def temperature(self, code):
        return self.origin_c + code * self.c_per_code

    def code(self, temperature):
        return (temperature - self.origin_c) / self.c_per_code


# Product constants
# Wide: least-squares line through the integer codes of the typical sweep
# (make sweep RANGE=wide CORNER=tt, schematic). Fine: 15 C over the code rise
# from 30 to 45 C of the typical fine_span run (schematic), with code 128 at
# 37 C.
WIDE = Transfer(origin_c=-77.37, c_per_code=0.9332, trim_c=27.0)
FINE = Transfer(origin_c=26.153, c_per_code=0.08475, trim_c=37.0)
RANGES = {"wide": WIDE, "fine": FINE}

CODE_LOW, CODE_HIGH, FULL_COUNT = 1, 254, 256
DESIGN_CENTRE = 15
TARGET_CODE = 128

# Fine codes moved by one centring step: two 6.2 fF units a side against the
# 1.18 pF fine feedback capacitor, 25.2 mV of held output at 1.255 mV a code.
CENTRE_STEP = -20.0


def logic_code(count, offset):
    """The code that the logic forms from a count and a two's-complement offset."""
    if not 0 <= count <= FULL_COUNT:
        raise ValueError(f"count {count} is outside 0 to {FULL_COUNT}")
    if not -128 <= offset <= 127:
        raise ValueError(f"offset {offset} does not fit eight bits")
    if count == 0:
        return 0
    if count == FULL_COUNT:
        return 255
    return min(max(count + offset, CODE_LOW), CODE_HIGH)


def offset_for(raw_code, transfer):
    """Digital offset that puts the trim-point reading on the ideal code."""
    if not CODE_LOW <= raw_code <= CODE_HIGH:
        raise ValueError(f"the trim-point code {raw_code} is out of range, so no offset can be set")
    offset = round(transfer.code(transfer.trim_c) - raw_code)
    if not -128 <= offset <= 127:
        raise ValueError(f"offset {offset} does not fit eight bits")
    return offset


def errors(temperatures, raw_codes, transfer, offset):
    """Reading error in C at each temperature after the offset is applied."""
    found = []
    for temperature, raw in zip(temperatures, raw_codes, strict=True):
        if isinstance(raw, float) and not math.isfinite(raw):
            raise ValueError(f"no code at {temperature} C")
        found.append(transfer.temperature(raw + offset) - temperature)
    return found


def choose_centre(codes, target=TARGET_CODE):
    """Centring code whose reading lands nearest the target, from {trim: code} of trial runs.

    Two codes in range give the step of one trim unit (one alone uses the
    design step), and the chosen trim is the nearest whole code to the target
    on that line."""
    usable = sorted((trim, code) for trim, code in codes.items() if CODE_LOW <= code <= CODE_HIGH)
    if not usable:
        raise ValueError(f"every trial centring code reads out of range: {codes}")
    trim_a, code_a = usable[0]
    if len(usable) == 1:
        step = CENTRE_STEP
    else:
        trim_b, code_b = usable[-1]
        step = (code_b - code_a) / (trim_b - trim_a)
    if step == 0:
        raise ValueError("the centring code does not move the reading")
    best = round(trim_a + (target - code_a) / step)
    return min(max(best, 0), 31)
