from ..layout.bias import draw_replica_bias
from .row import RowCell

PARAMS = ("bits", "core_nmos", "core_pmos", "core_fingers", "leg_nmos", "leg_pmos", "leg_fingers", "switch_nmos",
          "switch_pmos", "res_width", "res_length", "ref_switch_pmos", "decap_nmos", "decap_pmos", "decap_length",
          "width_sites")


class ReplicaBias(RowCell):
    """Replica bias for the starved stages: stepped rppd reference, VBN and VBP diodes, decoupling."""

    def __init__(self):
        super().__init__()
        self.param("bits", self.TypeInt, "Tune bits", default=4)
        self.param("core_nmos", self.TypeDouble, "Core nMOS width (um)", default=1.48)
        self.param("core_pmos", self.TypeDouble, "Core pMOS width (um)", default=2.24)
        self.param("core_fingers", self.TypeInt, "Core fingers", default=2)
        self.param("leg_nmos", self.TypeDouble, "Unit leg nMOS width (um)", default=2.0)
        self.param("leg_pmos", self.TypeDouble, "Unit leg pMOS width (um)", default=3.0)
        self.param("leg_fingers", self.TypeInt, "Leg fingers", default=4)
        self.param("switch_nmos", self.TypeDouble, "Switch nMOS width (um)", default=0.3)
        self.param("switch_pmos", self.TypeDouble, "Switch pMOS width (um)", default=0.3)
        self.param("res_width", self.TypeDouble, "Reference rppd width (um)", default=0.5)
        self.param("res_length", self.TypeDouble, "Reference rppd length per unit (um)", default=20.0)
        self.param("ref_switch_pmos", self.TypeDouble, "Reference switch pMOS width (um)", default=1.0)
        self.param("decap_nmos", self.TypeDouble, "VBN decoupling nMOS width (um)", default=0.0)
        self.param("decap_pmos", self.TypeDouble, "VBP decoupling pMOS width (um)", default=0.0)
        self.param("decap_length", self.TypeDouble, "Decoupling gate length (um)", default=1.0)
        self.param("width_sites", self.TypeInt, "Width in sites (0: smallest)", default=0)

    def produce_impl(self):
        draw_replica_bias(self.layout, self.cell, {name: getattr(self, name) for name in PARAMS})
