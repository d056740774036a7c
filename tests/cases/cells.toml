# LEF class of each row cell, by what the cell is. A cell of class CORE SPACER has no tap.

[ibd_inv_4]
class = "CORE"

[ibd_tap_1]
class = "CORE WELLTAP"

[ibd_fill_1]
class = "CORE SPACER"

[ibd_dand2_1]
class = "CORE"

[ibd_dor2_1]
class = "CORE"

[ibd_dff2_1]
class = "CORE"

[ibd_plat_1]
class = "CORE"

[ibd_dxor2_1]
class = "CORE"
