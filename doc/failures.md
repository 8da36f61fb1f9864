# Design failures

Each design failure met, with its cause and fix, newest last.

(None recorded yet: the transistor cells of issue 2 are still being built, and no bench has
run against them.)
