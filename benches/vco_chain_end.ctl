* Route a range end to the VCO's ICTL: $end 1 = ILO (lo), 2 = IHI (hi), 0 = neither (both
* into their sinks). Numbers, because ngspice's 'if' compares numbers only.
if $end eq 1
  alter rlov = 1
  alter rlos = 1e12
else
  alter rlov = 1e12
  alter rlos = 1
end
if $end eq 2
  alter rhiv = 1
  alter rhis = 1e12
else
  alter rhiv = 1e12
  alter rhis = 1
end
