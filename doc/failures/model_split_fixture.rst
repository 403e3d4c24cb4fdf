.. ---------------------------------------------------------------------------
.. model_split_fixture.rst    model bench split fixture hung at tt
.. ---------------------------------------------------------------------------

Split fixture of the model bench without an operating point
===========================================================

The model bench takes the circuit of the split bench for its V-to-I and
splitter tone. Its first run at tt found no operating point. Gmin stepping,
source stepping and the transient operating point failed, ngspice reported a
nan in the temperature limiting function, and the run went on for 30 minutes
until the command time-out ended the bench. The core, ac and tone decks of
the same run had finished within three minutes.

The fixture's own npn13G2 units (the held follower node and the 16-unit
followers on kup and kun) carry no selft parameter, so they took the kit's
default with self-heating on, while the deck's own hbt_selft=0 only reached
the cells. The split bench shares the same units but starts with a DC sweep
from -0.4 V, and an earlier version of the model deck reset the circuit
before its tone, which threw that start away.

The model bench now gives the fixture's units selft={hbt_selft}, runs the DC
sweep first as the split bench does, and uses no reset. The split deck then
solved at tt, ss_cold and ff_hot in about 30 s. Every ngspice run of the
model bench also has a 10 minute limit, so that a hang fails the bench
quickly instead of holding it until the command time-out.
