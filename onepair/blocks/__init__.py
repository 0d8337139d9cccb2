from .bias import Bias

__all__ = ["Bias"]
