from .margins import rbl_margin, sense_trip, worst_write_margin, write_margin
from .printed import FigureError, read_figures, require
from .rawfile import RawData, RawFileError, read_raw, read_raw_plots
from .snm import MeasurementError, butterfly_lobes, butterfly_snm, flip_point, noise_snm

__all__ = [
    "FigureError",
    "MeasurementError",
    "RawData",
    "RawFileError",
    "butterfly_lobes",
    "butterfly_snm",
    "flip_point",
    "noise_snm",
    "rbl_margin",
    "read_figures",
    "read_raw",
    "read_raw_plots",
    "require",
    "sense_trip",
    "worst_write_margin",
    "write_margin",
]
