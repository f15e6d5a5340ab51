* test deck for the bench runner
* figures: gain_db
* window 10n 40n rev driven
* window 40n 70n fwd driven
* window 70n 100n rev quiet
.param code=8 dir=1
.include $ROOT/spice/bidiramp.spice
XDUT RFA RFB VDD 0 DIR EN CODE3 CODE2 CODE1 CODE0 IPTAT bidiramp
.control
echo "gain_db = 1"
.endc
.end
