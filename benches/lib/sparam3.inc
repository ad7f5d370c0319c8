* three-port S-parameters, rfin, outp and outn
let s11 = S_1_1
let s12 = S_1_2
let s13 = S_1_3
let s21 = S_2_1
let s22 = S_2_2
let s23 = S_2_3
let s31 = S_3_1
let s32 = S_3_2
let s33 = S_3_3
