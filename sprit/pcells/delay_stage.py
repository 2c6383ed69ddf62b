from ..layout.starved import NAMES, draw_stage
from .row import RowCell


class DelayStage(RowCell):
    """Current-starved inverter with thermometer-tuned legs; the start variant adds EN."""

    def __init__(self):
        super().__init__()
        self.param("bits", self.TypeInt, "Tune bits", default=4)
        self.param("start", self.TypeBoolean, "Start variant (EN)", default=False)
        self.param("core_nmos", self.TypeDouble, "Core nMOS width (um)", default=1.48)
        self.param("core_pmos", self.TypeDouble, "Core pMOS width (um)", default=2.24)
        self.param("core_fingers", self.TypeInt, "Core fingers", default=2)
        self.param("leg_nmos", self.TypeDouble, "Unit leg nMOS width (um)", default=2.0)
        self.param("leg_pmos", self.TypeDouble, "Unit leg pMOS width (um)", default=3.0)
        self.param("leg_fingers", self.TypeInt, "Leg fingers", default=3)
        self.param("switch_nmos", self.TypeDouble, "Switch nMOS width (um)", default=0.3)
        self.param("switch_pmos", self.TypeDouble, "Switch pMOS width (um)", default=0.3)
        self.param("hold_pmos", self.TypeDouble, "Hold pMOS width (um)", default=0.3)
        self.param("width_sites", self.TypeInt, "Width in sites (0: smallest)", default=0)

    def produce_impl(self):
        draw_stage(self.layout, self.cell, {name: getattr(self, name) for name in NAMES})
