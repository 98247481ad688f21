"""CACE datasheets of the OTA and the first integrator.

The datasheet of a block is written from the signoff configuration, so its limits and conditions are the locked
ones. `make cace` assembles a CACE project for the block under build/cace/, runs CACE on the testbenches that the
bench templates render for it, and post-processes every run with sascia.measure as signoff does.
"""
