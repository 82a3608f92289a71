* initial solution against vss and the higher of vsa and vbat; a run that starts outside them by
* more than 0.5 V writes no waveforms, so that its measurement fails
let rail = max(v(vsa)[0], v(vbat)[0])
let excursion = 0
foreach node $startnodes
  let above = v($node)[0] - rail
  let below = 0 - v($node)[0]
  if above gt excursion
    let excursion = above
  end
  if below gt excursion
    let excursion = below
  end
end
echo "start_excursion_v = $&excursion"
