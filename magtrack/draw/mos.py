"""Device row arithmetic."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Row:
    """A diffusion strip crossed by gates: x of each contact column and each gate."""
    diff_x0: int
    diff_x1: int
    contacts: tuple  # (x0, x1) of each licon column, left to right
    gates: tuple     # (x0, x1) of each poly gate, left to right


def device_row(rules, x0: int, fingers: int) -> Row:
    """A row of `fingers` gates with a contact column before, between and after them, from x0.

    Spacings are the kit's minimum: licon.5a diffusion enclosure, licon.11 contact-to-gate for a
    standard-cell gate, the gate length poly.1a (0.15 um, the length every device here has).
    """
    enc = rules.kit("licon.5a")
    cut = rules.kit("licon.1")
    to_gate = rules.kit("licon.11", "standard cell gate")
    length = rules.kit("poly.1a")
    contacts, gates = [], []
    x = x0 + enc
    for k in range(fingers + 1):
        contacts.append((x, x + cut))
        x += cut
        if k < fingers:
            gates.append((x + to_gate, x + to_gate + length))
            x += 2 * to_gate + length
    return Row(x0, x + enc, tuple(contacts), tuple(gates))
