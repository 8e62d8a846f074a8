/* A broken plug-in that returns 1 mV with a faulty law text. The parameter mode chooses the fault:
   an empty text by default, "blank" for spaces only, "null" for no text at all, and "per_device"
   for a text that names the device and so changes from one device to the next. */

#include "scenario/shift_plugin.h"

#include <stdio.h>
#include <string.h>

static char law_text[256];

double ebbage_shift(const struct ebbage_shift_request* request, const char** law)
{
    const char* mode = "";
    size_t i;
    for (i = 0; i < request->parameter_count; ++i) {
        if (strcmp(request->parameters[i].name, "mode") == 0) {
            mode = request->parameters[i].value;
        }
    }

    if (strcmp(mode, "blank") == 0) {
        *law = " \t ";
    } else if (strcmp(mode, "null") == 0) {
        *law = NULL;
    } else if (strcmp(mode, "per_device") == 0) {
        snprintf(law_text, sizeof law_text, "dV = 1 mV for %s; a test law for the interface only", request->device);
        *law = law_text;
    } else {
        *law = "";
    }
    return 0.001;
}
