#ifndef EBBAGE_SHIFT_PLUGIN_H
#define EBBAGE_SHIFT_PLUGIN_H

#include <stddef.h>

#ifdef __cplusplus
extern "C" {
#endif

/* The host sets abi to this value. A plug-in built against a later header may refuse an older
   host by returning NaN. */
#define EBBAGE_SHIFT_ABI 1

#if defined(__GNUC__)
#define EBBAGE_SHIFT_EXPORT __attribute__((visibility("default")))
#else
#define EBBAGE_SHIFT_EXPORT
#endif

enum ebbage_polarity {
    EBBAGE_NMOS = 0,
    EBBAGE_PMOS = 1
};

/* The stress on one device during one phase of the mission. The duty is the fraction of the
   phase in which the device is under stress, from 0 to 1. The transitions are those of its gate
   signal per half clock period. An unpowered phase has the state "off" and a supply of 0 V. */
struct ebbage_shift_phase {
    double hours;
    double temp_c;
    double vdd;
    const char* state;
    double duty;
    double transitions;
};

struct ebbage_shift_parameter {
    const char* name;
    const char* value;
};

/* One device of a kit cell, with its width and length in micrometres, the mission phases in
   order and the scenario's plug-in parameters as written. Every pointer stays valid for the
   duration of the call only. */
struct ebbage_shift_request {
    int abi;
    const char* cell;
    const char* device;
    enum ebbage_polarity polarity;
    double w_um;
    double l_um;
    const struct ebbage_shift_phase* phases;
    size_t phase_count;
    const struct ebbage_shift_parameter* parameters;
    size_t parameter_count;
};

/* Returns the threshold shift in volts, where a positive value raises the threshold magnitude of
   either polarity. NaN or an infinity reports a failure, such as a missing parameter. The law is
   set to a text that states the law and the parameter values used. That text must be the same
   for every device and stay valid until the next call. The host makes one call at a time. */
typedef double ebbage_shift_function(const struct ebbage_shift_request* request, const char** law);

EBBAGE_SHIFT_EXPORT double ebbage_shift(const struct ebbage_shift_request* request, const char** law);

#ifdef __cplusplus
}
#endif

#endif
