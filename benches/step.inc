* Step control of the whole-circuit decks, printed with their figures
if fast_high > 0.5
  option reltol=1e-4 trtol=1
  echo "step control: gear, reltol 1e-4, trtol 1"
else
  echo "step control: gear, reltol 1e-3, trtol 0.25"
end
