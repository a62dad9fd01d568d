* garbled: a subcircuit without its .ends
.subckt unit a b vdd vss
Nu1 a b vss vss nmos_lvt nfin=2
