# Design failures and attempts at missed limits

Each entry: what failed or was tried, the figure (with the bench, corner and run that gave it),
the cause, and the fix. Newest entries at the end of each section.

