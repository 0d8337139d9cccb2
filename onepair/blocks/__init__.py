from .bias import Bias
from .opamp import Opamp

__all__ = ["Bias", "Opamp"]
