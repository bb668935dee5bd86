# Sequencer: lock test waits for a window that has already ended

In LOCKED, a wide flag took priority over the end of a lock window. When lockdet flagged wide in the same reference cycle in which a window ended, the sequencer went to ACQUIRE with window_armed still set, and ACQUIRE then waited for a window_done that could not come. lock_tries never advanced, so neither the lock test nor the retry rule ran again, and clk_out stayed gated until a write or restart.

The logic case phase_step_at_window_end applies the 3 ns reference step of loss_of_lock_phase_step 0 to 4 cycles after cnt_en falls, while locked at N = 16. On the RTL of 736fa1f (bench of commit 71e6f5a, model) the step at 0 cycles left the sequencer in acquire for 700 cycles with no window, and only a restart brought lock back. The steps at 1 to 4 cycles relocked in 142 to 146 cycles.

## Fix

A window end now clears window_armed in every state, before the state's own handling, so no state can wait for an end that has passed. The same case relocks in 142 to 146 cycles at all five delays.
