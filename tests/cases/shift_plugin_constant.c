/* A plug-in that returns the parameter volts as written for every device, so that a test can
   place a shift on either side of a limit. */

#include "scenario/shift_plugin.h"

#include <math.h>
#include <stdlib.h>
#include <string.h>

double ebbage_shift(const struct ebbage_shift_request* request, const char** law)
{
    size_t i;
    *law = "dV = volts as given; a test law for the interface only, not a model of ageing";
    for (i = 0; i < request->parameter_count; ++i) {
        if (strcmp(request->parameters[i].name, "volts") == 0) {
            return strtod(request->parameters[i].value, NULL);
        }
    }
    return NAN;
}
