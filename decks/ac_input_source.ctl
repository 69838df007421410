* ---- AC source %(label)s
alter @vfix[acmag] = 0
alter @vgate[acmag] = 0
alter @vin[acmag] = %(volts)s
alter vfix dc = %(v)s
