Noise deck biased the summing nodes off vcmi
============================================

The noise deck held each summing node through 1 Gohm to vcmi and 1 Gohm to its output, so in amplify the node sat at the mean of the two. At ff_hot that is 0.446 V against a vcmi of 0.343 V, and the input pair's tail node sat 0.1 V above the stage's, with the pair at another operating point. The amplify term read 192.5 uV and the comparison 318.8 uV (the sign-off run of commit 2b25369). The model's loop and step decks were built the same way.

The DC path of each summing node now runs to a noiseless source at 2 vcmi - vcm, as in the ota and common_mode benches, so the node sits at vcmi with the output at vcm. On the OTA of that commit the noise bench then gave an amplify term of 203.8 uV and 325.8 uV in all at ff_hot (``signoff sim signoff/reufold.toml noise --corner ff_hot`` on commit 2b5f04b). The model's loop and step decks take the same source.
