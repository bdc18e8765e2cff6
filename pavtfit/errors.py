class FlowError(Exception):
    pass


class RunFailed(FlowError):
    pass
