.. ---------------------------------------------------------------------------
.. chain_peaking.rst    local loop of the follower chains
.. ---------------------------------------------------------------------------

Follower chains peaked by 5 to 12 dB
====================================

Each chain closes a local loop: the junction Qd, its hv NMOS cascode, the K
node and the follower Qk back to Qd's base. With 16-unit devices at I0 and a
16-unit follower on K, the splitter's chain peaked by 12 dB near 1 GHz at
rest, and the integrators' chains by 5 to 6 dB. The cascode adds a pole near
0.6 GHz inside the loop, and the emitter pole of Qk falls with the state
current.

1. Fixes
--------

The two chain kinds were mended in different ways.

=============  ===========================================================
Chain          Fix
=============  ===========================================================
splitter       Qd at 2 I0 (32 units), and 600 ohm with 0.5 pF from K to
               vss, which puts a zero below the follower pole
integrators    Qd at 2 I0 (32 units), which doubles its transconductance,
               and a 0.87 pF cap_cmim from Qd's collector to K, which
               bypasses the cascode pole
=============  ===========================================================

The loops bench measures each kind by double injection. The integrator
chain is taken out of the filter for this, at rest (40 uA) and at 10 uA, the
smallest state current of a full-scale tone, because in the filter the same
cut also closes the filter's own loop.
