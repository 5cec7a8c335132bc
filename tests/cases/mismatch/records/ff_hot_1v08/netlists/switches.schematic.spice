* switches
