* ---- fixture resistance %(arc)s
let pullup = abs($%(pullup)s_half)
let pulldown = abs($%(pulldown)s_half)
let weaker = pullup
if pulldown lt pullup
  let weaker = pulldown
end
let rounded = floor(%(vhalf)s / weaker + 0.5)
set rfix_%(arc)s = "$&rounded"
echo "rfix %(arc)s $rfix_%(arc)s"
