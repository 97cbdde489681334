# Design failures

Each entry is a failure met while designing colnotch, with its cause and the fix.
