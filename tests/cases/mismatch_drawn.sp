* garbled: a device that already carries a threshold offset
.subckt unit a b vdd vss
Nu1 a b vss vss nmos_lvt nfin=2 delvtrand=0.01
.ends unit
