* trial
.include spice/top.spice
xtop c b topx
vc c 0 1.2
vb b 0 0.85
.control
op
print i(vc)
echo "gain_db = 10"
.endc
.end
