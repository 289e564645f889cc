from .model import BiasError, GeometryError, ParameterError, channel_current, intermediates
from .params import PARAMETERS, defaults

__all__ = [
    "PARAMETERS",
    "BiasError",
    "GeometryError",
    "ParameterError",
    "channel_current",
    "defaults",
    "intermediates",
]
