"""The store of simulated mirror points (hand-written).

Song and Kwack, "A Simulation-Based Analog Cell Synthesis with Improved Simulation Efficiency"
(Journal of the Institute of Electronics Engineers of Korea, 1999), section III: every simulation is
kept as (Ro, Vomin, Ib, W, L); a new generator run starts from the stored point nearest its target
instead of the minimum sizes, and a stored point that already meets the target is returned at once.

One JSON file, `mirrors.json`, in a folder given by the caller (default `build/sizing`, which git
ignores). A record is one simulated test circuit: its conditions (the `circuit` key: test-circuit
version, kind, device, copies, corner, temperature, supply, Ro read point), its Ib, W and L, and the
extracted Ro and Vomin. Records under other conditions are never mixed with a lookup.
"""
from __future__ import annotations

import json
import math
import os
import tempfile
from dataclasses import asdict, dataclass
from pathlib import Path

DEFAULT_FOLDER = Path("build") / "sizing"
FILE_NAME = "mirrors.json"
FORMAT = 1


@dataclass(frozen=True)
class Record:
    circuit: str     # conditions of the test circuit, see mirror.MirrorSpec.circuit_key
    ib_a: float
    w_um: float
    l_um: float
    ro_ohm: float
    vomin_v: float

    def point_key(self) -> tuple:
        return (self.circuit, _q(self.ib_a), _q(self.w_um), _q(self.l_um))


def _q(v: float) -> str:
    """A float as a stable key (7 significant digits)."""
    return f"{v:.7g}"


class Store:
    """The records of one JSON file; saved after every addition (atomic rename)."""

    def __init__(self, folder: str | os.PathLike | None = None):
        self.folder = Path(folder) if folder is not None else DEFAULT_FOLDER
        self.path = self.folder / FILE_NAME
        self._records: dict[tuple, Record] = {}
        if self.path.exists():
            self._load()

    def _load(self) -> None:
        try:
            data = json.loads(self.path.read_text())
        except json.JSONDecodeError as exc:
            raise ValueError(f"sizing store {self.path} is not valid JSON: {exc}") from exc
        if not isinstance(data, dict) or data.get("format") != FORMAT:
            raise ValueError(f"sizing store {self.path} has an unknown format")
        for item in data.get("records", []):
            rec = Record(**item)
            self._records[rec.point_key()] = rec

    def save(self) -> None:
        self.folder.mkdir(parents=True, exist_ok=True)
        data = {"format": FORMAT,
                "generated_by": "sizing/store.py (Sciburst sizing tool); not for committing",
                "records": [asdict(r) for r in self._records.values()]}
        fd, tmp = tempfile.mkstemp(prefix=".mirrors.", dir=self.folder)
        with os.fdopen(fd, "w") as fh:
            json.dump(data, fh, indent=1)
        os.replace(tmp, self.path)

    def __len__(self) -> int:
        return len(self._records)

    def records(self, circuit: str | None = None) -> list[Record]:
        return [r for r in self._records.values() if circuit is None or r.circuit == circuit]

    def get(self, circuit: str, ib_a: float, w_um: float, l_um: float) -> Record | None:
        return self._records.get((circuit, _q(ib_a), _q(w_um), _q(l_um)))

    def add(self, rec: Record) -> None:
        self._records[rec.point_key()] = rec
        self.save()

    def nearest(self, circuit: str, ib_a: float, ro_ohm: float, vomin_v: float) -> Record | None:
        """The stored point of the same test circuit nearest the target (Ro, Vomin, Ib).

        Distance: sqrt(ln(Ro/Ro_t)^2 + ((Vomin - Vomin_t)/Vomin_t)^2 + ln(Ib/Ib_t)^2), so a 5% miss
        in any one of them weighs about the same.
        """
        best, best_d = None, math.inf
        for r in self.records(circuit):
            if r.ro_ohm <= 0 or r.ib_a <= 0:
                continue
            d = math.sqrt(math.log(r.ro_ohm / ro_ohm) ** 2
                          + ((r.vomin_v - vomin_v) / vomin_v) ** 2
                          + math.log(r.ib_a / ib_a) ** 2)
            if d < best_d:
                best, best_d = r, d
        return best
