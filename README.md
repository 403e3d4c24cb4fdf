<!-- ------------------------------------------------------------------------
     README.md    gyrologfilter overview, status and commands
     ------------------------------------------------------------------------ -->

# gyrologfilter

gyrologfilter is a class-AB log-domain second-order Butterworth low-pass filter
with a 50 MHz cutoff on IHP SG13G2. It sits in an automotive lidar receiver
between the transimpedance stage and the ADC driver, runs from 3.0 to 3.6 V
over -40 to 125 C, and sleeps between lidar frames. Each state is a pair of
npn13G2 collector currents held to x+ x- = Iq^2, so a tone of four times the
quiescent current passes without either half cutting off.

## 1. Block diagram

The macro is built from the blocks below. Only the enable driver and the
reference are built so far. The others are on the pending list.

```
 en ──► gyro_enable ──► pd, pd_b ──► every block
                         │
        gyro_ptat ──► I0 (PTAT), Iq (flat), cascode gate lines
                         │
 inp ─┐                  ▼
      ├─► gyro_vtoi ─► gyro_split ─► gyro_integ x1 ─► gyro_integ x2 ─► gyro_out ─► outp
 inn ─┘   (V to I)     (u+ u- = Iq^2)  (gyro_core: npn13G2 arrays, cap_cmim)          outn
```

| Block | State |
|---|---|
| gyro_enable | built, schematic |
| gyro_ptat | built, schematic, start-up bench |
| gyro_vtoi, gyro_split, gyro_integ, gyro_core, gyro_out, gyrologfilter | not built |

## 2. Results

The table below holds every figure measured so far. Each comes from
`signoff run signoff/gyrologfilter.toml` on the schematic, at the three
corners of the specification. Every other row of the specification is not
measured yet and stands in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| startup, 10 ns ramp (reference current) | at least 5 uA | 10.13 uA | 7.15 uA | 14.92 uA | schematic, startup bench |
| startup, 100 us ramp (reference current) | at least 5 uA | 10.13 uA | 7.15 uA | 14.92 uA | schematic, startup bench |

## 3. Commands

A fresh machine needs the IHP SG13G2 kit under $PDK_ROOT, ngspice 45 and the
project's sign-off tool `signoff` on the PATH. The sign-off tool is needed to
run the benches and to judge them. Only a run whose last line is SIGNOFF PASS
is signed off, and SIGNOFF OPEN means that every failure is on the pending
list.

The first command installs the Python packages and runs the benches that
exist at the typical corner. The filter's response plots will come with the
signal path, which is not built yet.

    python3 -m pip install numpy scipy pytest && make sim

The second command does the same set-up and runs the tests: the pytest suite,
the whole sign-off run, and a print of signoff/pending.

    .ci/run

`make tables` rewrites the device tables in tables/ from ngspice sweeps.
