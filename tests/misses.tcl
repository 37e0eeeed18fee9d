# Test cases that fail today, kept in the suite and not counted as failures: name {reason}
set ::known_misses {}
