* small: one comparator on its sources
.param vin=0
Vp   inp cm {vin/2}
Vn   inn cm {-vin/2}
.control
let half = 0.15
.endc
.end
