"""Sound-step: a 14-bit two-step incremental and SAR converter on SKY130."""
