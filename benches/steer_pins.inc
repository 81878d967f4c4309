* Steered heating's enable and steering inputs on the buffer inputs
* needs .param steering (0 off, 1 near heaters, 2 dump heaters) and the VDDD net
RSEH as vddd {(steering>0)?1k:1G}
RSEL as 0 {(steering>0)?1G:1k}
RSTH ast vddd {(steering==1)?1k:1G}
RSTL ast 0 {(steering==1)?1G:1k}
