* Static trim code and heater enable on the buffer inputs, as the sequencer drives them in normal mode
* needs .param code and heat, and the VDDD net
* An open input is 1 GOhm, not more. With 1 TOhm beside the 1 Ohm supply resistors the
* conductances span 1e12, and the rounding of each solve moved VREF by up to 30 uV between two
* starts of the same operating point (design notes, resolution of a DC reading). 1 GOhm
* against 1 kOhm loads the buffer input by 1 ppm of VDDD.
RAH1 a1 vddd {(code==1)?1k:1G}
RAL1 a1 0 {(code==1)?1G:1k}
RAH2 a2 vddd {(code==2)?1k:1G}
RAL2 a2 0 {(code==2)?1G:1k}
RAH3 a3 vddd {(code==3)?1k:1G}
RAL3 a3 0 {(code==3)?1G:1k}
RAH4 a4 vddd {(code==4)?1k:1G}
RAL4 a4 0 {(code==4)?1G:1k}
RAH5 a5 vddd {(code==5)?1k:1G}
RAL5 a5 0 {(code==5)?1G:1k}
RAH6 a6 vddd {(code==6)?1k:1G}
RAL6 a6 0 {(code==6)?1G:1k}
RAH7 a7 vddd {(code==7)?1k:1G}
RAL7 a7 0 {(code==7)?1G:1k}
RAH8 a8 vddd {(code==8)?1k:1G}
RAL8 a8 0 {(code==8)?1G:1k}
RAH9 a9 vddd {(code==9)?1k:1G}
RAL9 a9 0 {(code==9)?1G:1k}
RAH10 a10 vddd {(code==10)?1k:1G}
RAL10 a10 0 {(code==10)?1G:1k}
RAH11 a11 vddd {(code==11)?1k:1G}
RAL11 a11 0 {(code==11)?1G:1k}
RAH12 a12 vddd {(code==12)?1k:1G}
RAL12 a12 0 {(code==12)?1G:1k}
RAH13 a13 vddd {(code==13)?1k:1G}
RAL13 a13 0 {(code==13)?1G:1k}
RAH14 a14 vddd {(code==14)?1k:1G}
RAL14 a14 0 {(code==14)?1G:1k}
RAH15 a15 vddd {(code==15)?1k:1G}
RAL15 a15 0 {(code==15)?1G:1k}
RHH ah vddd {(heat==1)?1k:1G}
RHL ah 0 {(heat==1)?1G:1k}
