# ============================================================================
# geometry.py   octagonal spiral and its straight segments
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

TOP2 = 2
TOP1 = 1

HALF_ANGLE = math.pi / 8


@dataclass(frozen=True)
class Spiral:
    """Octagonal TopMetal2 spiral with a TopMetal1 underpass.

    outer is the outer edge across flats, in metres. turns comes in eighths.
    Every turn is a regular octagon that starts and ends at the middle of its
    bottom side, where a short jog steps to the next turn inwards. The inner
    end leaves through an underpass, normal to its side, which ends one
    pitch outside the outer turn.
    """

    outer: float
    turns: float
    width: float
    spacing: float

    @property
    def pitch(self):
        return self.width + self.spacing

    @property
    def eighths(self):
        return int(round(self.turns * 8))

    @property
    def inner(self):
        """Inner edge across flats, as in the current-sheet expression."""
        return self.outer - 2 * self.turns * self.width - 2 * (self.turns - 1) * self.spacing

    @property
    def crossings(self):
        return math.ceil(self.eighths / 8) - 1

    def apothem(self, turn):
        return self.outer / 2 - self.width / 2 - turn * self.pitch


@dataclass
class Segments:
    start: np.ndarray     # (K, 3), m
    end: np.ndarray
    width: np.ndarray     # (K,)
    layer: np.ndarray     # TOP2 or TOP1

    def __len__(self):
        return len(self.start)

    @property
    def vector(self):
        return self.end - self.start

    @property
    def length(self):
        return np.linalg.norm(self.vector, axis=1)

    def flipped(self, index):
        """Copy with the current of one segment reversed."""
        start, end = self.start.copy(), self.end.copy()
        start[index], end[index] = self.end[index], self.start[index]
        return Segments(start, end, self.width.copy(), self.layer.copy())


def corner(apothem, index):
    """Corner between side index-1 and side index; side 0 is the bottom."""
    angle = -math.pi / 2 - HALF_ANGLE + index * math.pi / 4
    radius = apothem / math.cos(HALF_ANGLE)
    return np.array([radius * math.cos(angle), radius * math.sin(angle)])


def side_middle(apothem, index):
    angle = -math.pi / 2 + index * math.pi / 4
    return np.array([apothem * math.cos(angle), apothem * math.sin(angle)])


def segments(spiral, height_top2=0.0, height_top1=0.0):
    """Straight segments in current order, with z at the middle of each metal."""
    if spiral.eighths < 8:
        raise ValueError(f"at least one turn needed, not {spiral.turns}")
    if spiral.apothem(math.ceil(spiral.eighths / 8) - 1) <= spiral.width:
        raise ValueError("spiral does not fit inside its outer diameter")

    points = []
    layers = []

    def add(start, end, layer):
        points.append((start, end))
        layers.append(layer)

    remaining = spiral.eighths
    turn = 0
    while remaining > 0:
        apothem = spiral.apothem(turn)
        units = min(remaining, 8)

        # half bottom, whole sides, closing half side
        position = side_middle(apothem, 0)
        for index in range(1, units + 1):
            add(position, corner(apothem, index), TOP2)
            position = corner(apothem, index)
        finish = side_middle(apothem, units % 8)
        add(position, finish, TOP2)

        remaining -= units
        if remaining > 0:
            add(finish, side_middle(spiral.apothem(turn + 1), 0), TOP2)
            turn += 1

    # underpass out of the last side
    last_side = spiral.eighths % 8
    reach = spiral.apothem(0) + spiral.width + spiral.spacing
    add(finish, side_middle(reach, last_side), TOP1)

    start = np.array([[*a, 0.0] for a, _ in points])
    end = np.array([[*b, 0.0] for _, b in points])
    layer = np.array(layers)
    height = np.where(layer == TOP2, height_top2, height_top1)
    start[:, 2] = height
    end[:, 2] = height
    return Segments(start, end, np.full(len(points), spiral.width), layer)
