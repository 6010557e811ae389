"""Nunap post-processing"""

from .errors import PostError

__all__ = ["PostError"]
