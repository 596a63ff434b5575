# wacten: seeds from a converged state do not reach the ladder deck at slow

The rect deck lost its operating point at slow after the reference was rebuilt from arrays (gmin and source stepping failed, and the transient start then ran out of time step). Seeds for the bias lines, the reference and the rectifiers' inner nodes, taken from the converged slow state, restore it at all three corners with dynamic gmin stepping alone.

The same kind of seeds did not help the ladder deck. A DC sweep of its temperature from 27 C to -40 C converges, and its end point seeded on all 287 nodes converges at every corner, but no subset tried did: the bias lines, the three rectifiers, the driver and the three followers together still failed, and so did the ladder string alone. A seed list of the whole deck would hold the inner node names of every block and go stale with each change, so the ladder deck and the offset deck now start from zero with the supplies ramped in 100 ns (`uic`) and the IP on for the first microsecond, which covers the bias lines' settling at slow.
