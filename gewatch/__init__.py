"""Standard cells for the frequency-independent warning flip-flop on SKY130."""
