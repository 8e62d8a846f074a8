/* A broken plug-in that exports its law under a name other than ebbage_shift. */

#include "scenario/shift_plugin.h"

EBBAGE_SHIFT_EXPORT double ebbage_shift_volts(const struct ebbage_shift_request* request, const char** law)
{
    (void)request;
    *law = "dV = 1 mV; a test law for the interface only, not a model of ageing";
    return 0.001;
}
