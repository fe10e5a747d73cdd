#ifndef SLAKE_BRINGUP_H
#define SLAKE_BRINGUP_H

#include <stdbool.h>
#include <stdint.h>

#include "slake_registers.h"

/* sequence of slake_ctrl in reference cycles */
#define SLAKE_BIAS_CYCLES 50u
#define SLAKE_VCO_CYCLES 210u
#define SLAKE_SETTLE_CYCLES 16u
#define SLAKE_COARSE_TRIALS 3u
#define SLAKE_COARSE_CYCLES 64u
#define SLAKE_BANDS 32u
#define SLAKE_DIVIDER_RESET_CYCLES 2u
#define SLAKE_TAP_LATENCY_CYCLES 2u
#define SLAKE_REACH_CYCLES 1024u
#define SLAKE_CLEAN_CYCLES 512u

/*
 * The longest search runs the bias and VCO waits, three coarse trials and then counts every band once
 * at the fine window, since the walk never counts a band twice. A quarter more covers the cycles that
 * the logic spends between counts.
 */
#define SLAKE_SEARCH_POLLS(log2) \
    ((SLAKE_BIAS_CYCLES + SLAKE_VCO_CYCLES + SLAKE_COARSE_TRIALS * (SLAKE_SETTLE_CYCLES + SLAKE_COARSE_CYCLES) + \
      SLAKE_BANDS * (SLAKE_SETTLE_CYCLES + (1u << (log2)))) * 5u / 4u)

/*
 * After done come the dividers' reset and release, a pull-in no longer than the reach check's run of
 * slips, the clean cycles, and at most two windows until a fresh count within one of its target is
 * judged, the synchroniser's two cycles late. A quarter more again.
 */
#define SLAKE_LOCK_POLLS(log2) \
    ((SLAKE_DIVIDER_RESET_CYCLES + 1u + SLAKE_TAP_LATENCY_CYCLES + 2u + SLAKE_REACH_CYCLES + SLAKE_CLEAN_CYCLES + \
      2u * (1u << (log2))) * 5u / 4u)

struct slake_bus {
    uint8_t (*read)(void *context, uint8_t address);
    void (*write)(void *context, uint8_t address, uint8_t value);
    void *context;
};

struct slake_config {
    uint32_t window_log2;
    uint32_t manual_band;
    uint32_t search_polls;
    uint32_t lock_polls;
    bool manual;
    bool retry;
};

enum slake_outcome {
    SLAKE_LOCKED = 0,
    SLAKE_SEARCH_FAILED = 1,
    SLAKE_SEARCH_TIMEOUT = 2,
    SLAKE_LOCK_TIMEOUT = 3,
    SLAKE_LOCK_FAILED = 4,
    SLAKE_CONFIG_REJECTED = 5
};

struct slake_report {
    int32_t outcome;
    uint32_t accesses;
    uint16_t count;
    uint8_t band;
    uint8_t status;
};

struct slake_config slake_default_config(uint32_t window_log2);
struct slake_report slake_bringup(const struct slake_bus *bus, const struct slake_config *config);

#endif
