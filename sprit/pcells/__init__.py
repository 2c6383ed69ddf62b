import klayout.db as db

from .delay_element import DelayElement
from .delay_stage import DelayStage
from .replica_bias import ReplicaBias
from .tapered_driver import TaperedDriver

PCELLS = {"DelayElement": DelayElement, "TaperedDriver": TaperedDriver, "DelayStage": DelayStage,
          "ReplicaBias": ReplicaBias}


class SpritLibrary(db.Library):
    """KLayout library "Sprit" holding the row-cell PCells."""

    def __init__(self):
        super().__init__()
        self.description = "Sprit timing cells for IHP SG13G2"
        for name, pcell in PCELLS.items():
            self.layout().register_pcell(name, pcell())
        self.register("Sprit")


def library():
    return db.Library.library_by_name("Sprit") or SpritLibrary()
