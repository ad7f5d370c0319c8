* balance_worst: the worst balance and rejection over the loads of balance.inc
* $balance_loads is the number of loads the bench ran; one that gave no figure
* withholds them all.
if $balance_count eq $balance_loads
  let amplitude_balance_db = $balance_amplitude_worst
  let phase_balance_deg = $balance_phase_worst
  let cmrr_db = $balance_rejection_worst
  print amplitude_balance_db phase_balance_deg cmrr_db
else
  echo "balance: $balance_count of $balance_loads loads gave figures, no worst"
end
