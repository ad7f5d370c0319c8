* noise figure against a noiseless source at 290 K
let nf_density = mean(inoise_spectrum)
let nf_value = 10*log10(1 + nf_density^2/(4*1.380649e-23*290*rsource))
if (length(inoise_spectrum) eq 1) and (rsource gt 0) and (nf_value ge 0) and (nf_value lt 100)
  let nf_db = nf_value
  print nf_db
else
  echo "nf: not a valid noise figure"
end
