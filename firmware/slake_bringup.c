#include "slake_bringup.h"

struct port {
    const struct slake_bus *bus;
    uint32_t accesses;
};

static uint8_t get(struct port *port, uint8_t address)
{
    port->accesses++;
    return port->bus->read(port->bus->context, address);
}

static void put(struct port *port, uint8_t address, uint8_t value)
{
    port->accesses++;
    port->bus->write(port->bus->context, address, value);
}

static bool window_legal(uint32_t window_log2)
{
    return window_log2 >= SLAKE_WINDOW_LOG2_MIN && window_log2 <= SLAKE_WINDOW_LOG2_MAX;
}

struct slake_config slake_default_config(uint32_t window_log2)
{
    struct slake_config config = {
        .window_log2 = window_log2,
        .manual_band = SLAKE_BAND_CODE_RESET,
        .manual = false,
        .retry = false,
    };

    if (window_legal(window_log2)) {
        config.search_polls = SLAKE_SEARCH_POLLS(window_log2);
        config.lock_polls = SLAKE_LOCK_POLLS(window_log2);
    }
    return config;
}

static bool beyond_reach(uint8_t band, uint16_t count, uint32_t window_log2)
{
    uint32_t target = 2u << window_log2;

    if (count == 0)
        return false;
    if (band == 0)
        return count + 1u < target;
    if (band == SLAKE_BAND_CODE_MASK)
        return count > target + 1u;
    return false;
}

static uint8_t poll(struct port *port, uint32_t polls, uint8_t until)
{
    uint8_t status = 0;

    for (uint32_t index = 0; index < polls; index++) {
        status = get(port, SLAKE_STATUS_ADDRESS);
        if (status & until)
            break;
    }
    return status;
}

struct slake_report slake_bringup(const struct slake_bus *bus, const struct slake_config *config)
{
    struct slake_report report = {.outcome = SLAKE_CONFIG_REJECTED};
    struct port port = {.bus = bus};
    uint8_t mode = 0;
    uint8_t status;

    if (!bus || !bus->read || !bus->write || !config || !window_legal(config->window_log2) ||
        config->manual_band > SLAKE_BAND_CODE_MASK || config->search_polls == 0 || config->lock_polls == 0)
        return report;

    if (config->manual)
        mode |= SLAKE_CTRL_MANUAL_MASK;
    if (config->retry)
        mode |= SLAKE_CTRL_RETRY_MASK;

    /* reset */
    put(&port, SLAKE_CTRL_ADDRESS, 0);

    /* WINDOW keeps its value through ENABLE low, so a window left by an earlier bring-up is written over. */
    if ((get(&port, SLAKE_WINDOW_ADDRESS) & SLAKE_WINDOW_LOG2_MASK) != config->window_log2)
        put(&port, SLAKE_WINDOW_ADDRESS, (uint8_t)config->window_log2);
    if (config->manual)
        put(&port, SLAKE_BAND_ADDRESS, (uint8_t)config->manual_band);
    put(&port, SLAKE_CTRL_ADDRESS, mode | SLAKE_CTRL_ENABLE_MASK | SLAKE_CTRL_START_MASK);

    /* search */
    status = poll(&port, config->search_polls, SLAKE_STATUS_DONE_MASK | SLAKE_STATUS_FAILED_MASK);
    if (status & SLAKE_STATUS_FAILED_MASK) {
        report.outcome = SLAKE_SEARCH_FAILED;
    } else if (!(status & SLAKE_STATUS_DONE_MASK)) {
        report.outcome = SLAKE_SEARCH_TIMEOUT;
    } else {
        /* lock */
        status = poll(&port, config->lock_polls, SLAKE_STATUS_LOCKED_MASK | SLAKE_STATUS_FAILED_MASK);
        if (status & SLAKE_STATUS_LOCKED_MASK)
            report.outcome = SLAKE_LOCKED;
        else if (status & SLAKE_STATUS_FAILED_MASK)
            report.outcome = SLAKE_LOCK_FAILED;
        else
            report.outcome = SLAKE_LOCK_TIMEOUT;
    }
    report.status = status;

    /* band and count, COUNT_LO first */
    report.band = get(&port, SLAKE_BAND_ADDRESS) & SLAKE_BAND_CODE_MASK;
    report.count = get(&port, SLAKE_COUNT_LO_ADDRESS) & SLAKE_COUNT_LO_COUNT_MASK;
    report.count |= (uint16_t)((get(&port, SLAKE_COUNT_HI_ADDRESS) & SLAKE_COUNT_HI_COUNT_MASK) << 8);

    /*
     * An end band that cannot reach the target fails in the closed loop by the reach check, with vctrl at
     * a rail and its counts still on the far side, so that failure belongs to the search.
     */
    if (report.outcome == SLAKE_LOCK_FAILED && beyond_reach(report.band, report.count, config->window_log2))
        report.outcome = SLAKE_SEARCH_FAILED;

    report.accesses = port.accesses;
    return report;
}
