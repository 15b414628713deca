// ==============================================================================
// timed_comparator.svh : comparator bits true only at the read cycle
// ==============================================================================

// Answer with the settled bit only in the cycle that ends HOLD_CYCLES after
// the read stage's preset was released, and with its complement otherwise,
// so a short hold, a wrong preset line or an early read changes the trims.
    always begin
        #(PERIOD_NS / 8.0);
        now = $realtime;
        for (int n = 2; n <= 4; n++) begin
            if (now >= released[n] + (HOLD_CYCLES - 0.5) * PERIOD_NS &&
                now <  released[n] + (HOLD_CYCLES + 0.5) * PERIOD_NS && !preset[n])
                decided[n] = truth[n];
            else
                decided[n] = ~truth[n];
        end
    end
