"""Magic layout of the sine shaper."""

from .. import BotsineError


class LayoutError(BotsineError):
    """A layout that cannot be drawn from the given netlists and tools."""


from .build import build_layout  # noqa: E402
