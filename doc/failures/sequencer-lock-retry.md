# Sequencer stays in the lock test for ever

After a loss of lock the first RTL went back to the lock test with the same band and code, and it left that test only on lock. A band that can no longer reach the target therefore left the loop unlocked with no further action. The logic case loss_of_lock_count shows it: with lockdet's output held low, the model's pump at zero current and the ring 10% slower, the count ends lock as it should, but the band search never ran again within 800 cycles (`benches/logic/run.py --case loss_of_lock_count`, run on the RTL of commit fd60f62, model).

The sequencer now counts failed lock windows and reruns from the band search after eight in a row (LOCK_TRIES in rtl/sequencer.sv), both after release and after a loss of lock. The same case then sees the search rerun and the loop lock again once the pump is back.
