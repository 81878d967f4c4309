* Steered heating's enable and steering inputs on the buffer inputs
* needs .param steer (0 off, 1 near heaters, 2 dump heaters) and the VDDD net
RSEH as vddd {(steer>0)?1k:1G}
RSEL as 0 {(steer>0)?1G:1k}
RSTH ast vddd {(steer==1)?1k:1G}
RSTL ast 0 {(steer==1)?1G:1k}
