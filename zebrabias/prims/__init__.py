from .cascode import CascodeStack
from .mirror import Mirror
from .pair import Pair
from .ring import Ring
from .rstring import ResistorString

__all__ = ["CascodeStack", "Mirror", "Pair", "ResistorString", "Ring"]
