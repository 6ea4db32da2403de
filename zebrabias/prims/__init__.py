from .mirror import Mirror
from .ring import Ring

__all__ = ["Mirror", "Ring"]
