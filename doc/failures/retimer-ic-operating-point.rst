Retimer: .ic on the divider stops the operating point
=====================================================

The retimer testbench first started the divider with ``.ic v(X.div_e)`` and
``v(X.div_o)`` at 0 V or vdd and a normal operating point. At tt and ff the
operating point failed: direct Newton, gmin stepping and source stepping all
stopped on singular-matrix warnings that name the BSIM-CMG internal
temperature node of a transistor on the forced net, and the transient
operating point ended with "timestep too small". The same happened with
``.ic`` on a plain flop output, so the cause is the forced node in a circuit
full of latches, not the clear logic. Without ``.ic`` the operating point
converges, but only through gmin stepping.

Raising ``itl1`` to 500 or 1000 rescued tt and ss but not ff. An ``.ic``
value 10 mV inside the rails, ``noopiter`` and KLU did not help reliably.

The fix is ``.tran ... uic``. The ``.ic`` nodes start at their values, every
other node starts at 0 V, and rd_en low clears the divider within the first
few picoseconds. Note that with ``uic`` rclk rises once at start-up, so the
testbench counts rclk edges only after rd_en rises. A lane deck that sets
the divider through ``.ic`` with a normal operating point can hit the same
failure.
