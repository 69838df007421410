* ---- AC source %(label)s
alter rfix = 1e-3
alter @vfix[acmag] = %(pin_ac)s
alter @%(gate)s[acmag] = %(gate_ac)s
