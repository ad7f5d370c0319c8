* S-parameters at z0 from the two-port impedance matrix
let z_to_s_denominator = (z11 + z0) * (z22 + z0) - z12 * z21
let s11 = ((z11 - z0) * (z22 + z0) - z12 * z21) / z_to_s_denominator
let s12 = 2 * z0 * z12 / z_to_s_denominator
let s21 = 2 * z0 * z21 / z_to_s_denominator
let s22 = ((z11 + z0) * (z22 - z0) - z12 * z21) / z_to_s_denominator
