# ==============================================================================
# model : behavioural model of the CMD ADC chain
# ==============================================================================
"""Behavioural model of pigeon-fold: the follower, eight current-mode
stages with their summing nodes and mirrors, the calibration searches on
the controller's schedule and the Gray decode.

    parameters  values of one chip, nominal values and their sources
    stage       equations of one stage
    chips       nominal chip and chips drawn under mismatch
    plant       the chain as the controller sees it, stepped in time
    search      the controller's three searches on its own schedule
    chain       codes, ramped transition levels, DNL and SNDR
"""
