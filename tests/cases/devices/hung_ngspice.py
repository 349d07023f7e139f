#!/usr/bin/env python3
import time

print("Note: Compatibility modes selected: hs a")
time.sleep(60)
