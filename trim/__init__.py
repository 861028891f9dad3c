"""Production trim of the ocadelta master bias."""
from .procedure import TARGET_A, TrimError, TrimResult, code_gain, trim

__all__ = ["TARGET_A", "TrimError", "TrimResult", "code_gain", "trim"]
