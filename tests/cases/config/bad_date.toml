# locked
date = 2026-12-25
