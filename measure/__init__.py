from measure.errors import MeasureError
from measure.rawfile import RawFileError, read
from measure.spectrum import SpectrumError, burst, harmonics, thd, tone
from measure.corners import worst

__all__ = [
    "MeasureError",
    "RawFileError",
    "SpectrumError",
    "burst",
    "harmonics",
    "read",
    "thd",
    "tone",
    "worst",
]
