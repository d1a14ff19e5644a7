Analog pad model
----------------

The chip's RTL and bench simulate every ``sg13g2_IOPadAnalog`` with the pad
ring's own Verilog model, which the pad ring's sign-off configuration names
under ``[[macro]]``. It keeps the kit model's ports in the kit's order, all of
them inout (``iovdd``, ``iovss``, ``vdd``, ``vss``, ``pad``, ``padres``), and
``padres`` follows ``pad`` in one direction only. The supply ports carry no
function. The model holds for every analog pad of the chip, because nothing on
the core side drives ``padres``. The output pads and the iovdd_core pad use
``pad`` alone, and lsdn_x1, lsdn_x4 and poc_feed only read ``padres``.

The kit's own model joins ``pad`` and ``padres`` by two continuous assigns, one
in each direction, and cannot serve in Verilator. A bench in which the board
drives ``pad`` to 0, 1, 0 and 1 and reads ``padres`` at each step shows this
with Verilator 5.032 and 5.046. A default build reports the pair as circular
combinational logic (UNOPTFLAT, twice) and stops. A build with warnings not
fatal, as sign-off builds its benches, runs but leaves ``padres`` at its
initial value (0 from a default start) at every step. With the pad ring's
model the same bench sees ``padres`` take each value, and the model lints clean
with ``-Wall``.

Verilator gives a direct assign between two inout ports the enable of the
module's own drive on the source port, which is never on inside a pad model,
so the model reads ``pad`` through a plain wire before it drives ``padres``.
The chip's pad ports must be declared inout at the top level, since Verilator
refuses an input port wired to the inout ``pad`` pin of this model or of the
kit's ``sg13g2_IOPadIn`` (ASSIGNIN).

``tests/test_padring_pad_model.py`` keeps these results checked. It compares
the model's ports and directions with the kit model, lints the model, and
builds and runs the bench on both models. It fails when Verilator or the kit
model is missing, when the pad ring's model does not build, or when either
model no longer shows the result stated here.
