* initial solution against vss and the highest of the nodes in startrails; a whole-circuit run
* that starts outside them by more than 0.5 V writes no waveforms, so that its measurement fails
let rail = 0
foreach node $startrails
  if v($node)[0] gt rail
    let rail = v($node)[0]
  end
end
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
