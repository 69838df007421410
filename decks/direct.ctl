* ---- point %(label)s%(part)s
%(reload)sforeach stop %(stops)s
  destroy all
  tran %(step)s $stop 0 %(step)s
  let last = length(time) - 1
  let final = v(%(settle_net)s)[last]
  if abs(final - %(vend)s) lt %(settle)s
    break
  end
end
let steps = length(time)
%(nodes)s
