* Bias sinking 5 uA from the mirror and drawing 3 uA of its own
.subckt viel_bias vaux vss en_a en_ab ibn pgate ngate
isupply vaux vss 3u
isink ibn vss 5u

* nodes named by the deck's start-up nodesets, each tied to a rail
rngate ngate vss 1meg
rkick kick vss 1meg
rcascode cascode vss 1meg
rdrain1 drain1 vss 1meg
rdrain2 drain2 vss 1meg
rtap tap vss 1meg
rpgate pgate vaux 1meg
.ends viel_bias
