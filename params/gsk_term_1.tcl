topology term
drive 1

# 50 ohm at the typical corner, ends included. The width lets each head's contact bar carry
# the hot line current of about 7.3 mA.
r {type rppd w 18.0 l 3.195 ohm 50}
