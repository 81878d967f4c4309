* Static trim code and heater enable on the buffer inputs, as the sequencer drives them in normal mode
* needs .param code and heat, and the VDDD net
RAH1 a1 vddd {(code==1)?1k:1T}
RAL1 a1 0 {(code==1)?1T:1k}
RAH2 a2 vddd {(code==2)?1k:1T}
RAL2 a2 0 {(code==2)?1T:1k}
RAH3 a3 vddd {(code==3)?1k:1T}
RAL3 a3 0 {(code==3)?1T:1k}
RAH4 a4 vddd {(code==4)?1k:1T}
RAL4 a4 0 {(code==4)?1T:1k}
RAH5 a5 vddd {(code==5)?1k:1T}
RAL5 a5 0 {(code==5)?1T:1k}
RAH6 a6 vddd {(code==6)?1k:1T}
RAL6 a6 0 {(code==6)?1T:1k}
RAH7 a7 vddd {(code==7)?1k:1T}
RAL7 a7 0 {(code==7)?1T:1k}
RAH8 a8 vddd {(code==8)?1k:1T}
RAL8 a8 0 {(code==8)?1T:1k}
RAH9 a9 vddd {(code==9)?1k:1T}
RAL9 a9 0 {(code==9)?1T:1k}
RAH10 a10 vddd {(code==10)?1k:1T}
RAL10 a10 0 {(code==10)?1T:1k}
RAH11 a11 vddd {(code==11)?1k:1T}
RAL11 a11 0 {(code==11)?1T:1k}
RAH12 a12 vddd {(code==12)?1k:1T}
RAL12 a12 0 {(code==12)?1T:1k}
RAH13 a13 vddd {(code==13)?1k:1T}
RAL13 a13 0 {(code==13)?1T:1k}
RAH14 a14 vddd {(code==14)?1k:1T}
RAL14 a14 0 {(code==14)?1T:1k}
RAH15 a15 vddd {(code==15)?1k:1T}
RAL15 a15 0 {(code==15)?1T:1k}
RHH ah vddd {(heat==1)?1k:1T}
RHL ah 0 {(heat==1)?1T:1k}
