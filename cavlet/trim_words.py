"""The trim ROM's sixteen 4-bit words: the study's coefficients as three 16-bit words and a check word."""

import dataclasses
import math

from cavlet.rom import contents
from cavlet.rom.contents import ADDRESSES, ContentsError
from cavlet.temperature_fit import REFERENCE_C
from cavlet.trim import Coefficients, predicted_slope, read_back

NIBBLES_PER_WORD = 4

# Largest change of read-back temperature that quantising the coefficients may make
QUANTISATION_LIMIT_K = 0.01

# Dies from the mean offset minus 3 sigma to plus 3 sigma, over the operating range
DIE_STEPS = 13
DIE_SPAN_SIGMAS = 3.0
TEMPERATURES_C = tuple(range(-40, 86))

CRC_POLYNOMIAL = 0x1021
CRC_INITIAL = 0xFFFF


class WordError(ValueError):
    """Coefficients that the words cannot hold."""


@dataclasses.dataclass(frozen=True)
class Field:
    attribute: str
    name: str
    unit: str
    lsb: float


FIELDS = (
    Field("slope_deg_per_k", "mean slope", "deg/K", 1e-6),
    Field("offset_deg", "mean offset", "deg", 1e-3),
    Field("gradient_per_k", "regression gradient", "per K", 1e-8),
)
LSBS = tuple(field.lsb for field in FIELDS)


def crc16(data):
    """CRC-16/CCITT-FALSE: polynomial 0x1021, initial value 0xFFFF, no reflection, no final XOR."""
    value = CRC_INITIAL
    for byte in data:
        value ^= byte << 8
        for _ in range(8):
            if value & 0x8000:
                value = ((value << 1) ^ CRC_POLYNOMIAL) & 0xFFFF
            else:
                value = (value << 1) & 0xFFFF
    return value


def check_word(words):
    """The CRC of words 0 to 2, each sent high byte first. A check word after them is left out."""
    words = list(words)[:len(FIELDS)]
    if len(words) != len(FIELDS):
        raise WordError(f"a check word covers {len(FIELDS)} words, not {len(words)}")
    return crc16(b"".join(word.to_bytes(2, "big") for word in words))


def scale(lsb):
    return f"{lsb:.0e}".replace("e-0", "e-")


def signed(word):
    return word - 0x10000 if word & 0x8000 else word


def encode(coefficients, lsbs=LSBS):
    """The four 16-bit words, as unsigned integers: slope, offset, gradient and the check word."""
    words = []
    for field, lsb in zip(FIELDS, lsbs):
        value = getattr(coefficients, field.attribute)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise WordError(f"{field.name} is not a finite number: {value!r}")
        count = round(value / lsb)
        if not -0x8000 <= count <= 0x7FFF:
            raise WordError(f"{field.name} of {value:.6g} {field.unit} is {count} LSB of {scale(lsb)} {field.unit}, "
                            f"outside the 16-bit range {-0x8000 * lsb:.6g} to {0x7FFF * lsb:.6g} {field.unit}")
        words.append(count & 0xFFFF)
    return words + [check_word(words)]


def coefficients_of(words, lsbs=LSBS):
    return Coefficients(*(signed(word) * lsb for word, lsb in zip(words, lsbs)))


def nibbles(words):
    """The sixteen 4-bit values in address order, least significant nibble of each word first."""
    return [(word >> (4 * place)) & 0xF for word in words for place in range(NIBBLES_PER_WORD)]


def contents_text(coefficients, first_line):
    """The contents file, opening with first_line, a one-line comment that names the generator."""
    if not first_line.startswith("#") or "\n" in first_line:
        raise WordError(f"the first line of the contents must be one comment line, not {first_line!r}")
    words = encode(coefficients)
    labels = [f"{field.name}, {signed(word)} LSB of {scale(field.lsb)} {field.unit}"
              for field, word in zip(FIELDS, words)]
    labels.append(f"check word, CRC-16/CCITT-FALSE of words 0 to 2, 0x{words[-1]:04X}")

    lines = [first_line]
    values = nibbles(words)
    for index, label in enumerate(labels):
        first = NIBBLES_PER_WORD * index
        lines.append(f"# word {index}, addresses {first} to {first + NIBBLES_PER_WORD - 1}: {label}")
        lines.extend(f"{address} {values[address]:04b}" for address in range(first, first + NIBBLES_PER_WORD))
    return "\n".join(lines) + "\n"


def words_of(values):
    """The four 16-bit words from the sixteen 4-bit values in address order."""
    return [sum(values[first + place] << (4 * place) for place in range(NIBBLES_PER_WORD))
            for first in range(0, ADDRESSES, NIBBLES_PER_WORD)]


def decode_text(text, source):
    """Coefficients from the text of a contents file, source naming it in every message."""
    values, data_lines = contents.parse(text, source)

    words = words_of(values)
    expected = check_word(words)
    if words[-1] != expected:
        raise ContentsError(f"{source} lines {data_lines[-NIBBLES_PER_WORD]} to {data_lines[-1]}: "
                            f"check word 0x{words[-1]:04X} does not match 0x{expected:04X}, "
                            f"the CRC of words 0 to 2")
    return coefficients_of(words)


def decode(path):
    return decode_text(contents.text_of(path), str(path))


def quantisation_error_k(coefficients, sigma_offset_deg, curvature, lsbs=LSBS):
    """Largest change of read-back temperature that the decoded words make against the exact coefficients."""
    for value, what in ((sigma_offset_deg, "sigma of the offset"), (curvature, "curvature")):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise WordError(f"{what} is not a finite number: {value!r}")
    if sigma_offset_deg <= 0:
        raise WordError(f"sigma of the offset must be above zero, not {sigma_offset_deg!r}")
    decoded = coefficients_of(encode(coefficients, lsbs), lsbs)

    worst = 0.0
    for step in range(DIE_STEPS):
        share = DIE_SPAN_SIGMAS * (2 * step / (DIE_STEPS - 1) - 1)
        phase_27 = coefficients.offset_deg + share * sigma_offset_deg
        exact_slope = predicted_slope(coefficients, phase_27)
        decoded_slope = predicted_slope(decoded, phase_27)
        for celsius in TEMPERATURES_C:
            change = celsius - REFERENCE_C
            phase = phase_27 + exact_slope * change + curvature * change ** 2
            difference = (read_back(phase, phase_27, decoded_slope, curvature)
                          - read_back(phase, phase_27, exact_slope, curvature))
            worst = max(worst, abs(difference))
    return worst
