* trimdac stand-in (bring-up only): nothing
.subckt trimdac x_p x_n trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
.ends trimdac
